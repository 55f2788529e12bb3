APT_PACKAGES := cmake g++ make patch rsync libtomlplusplus-dev catch2
JOBS := $(shell nproc)
LIBERTY_CORNERS := tt_1p20V_25C ss_1p08V_125C ff_1p32V_m40C tt_0p60V_27C ss_0p40V_27C

.PHONY: deps build run test liberty check

deps:
	@missing=""; \
	for package in $(APT_PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; done; \
	command -v ngspice >/dev/null 2>&1 || missing="$$missing ngspice libngspice0-dev"; \
	command -v yosys >/dev/null 2>&1 || missing="$$missing yosys"; \
	if [ -n "$$missing" ]; then \
	  echo "installing:$$missing"; \
	  apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y $$missing; \
	fi
	@command -v sta >/dev/null 2>&1 || { echo "OpenSTA (sta) is not on PATH; the Liberty checks need it"; exit 1; }

build: deps
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release
	cmake --build build/cmake -j $(JOBS)

run: build
	build/nadir run --kit ihp-sg13g2 --corner tt --study devices
	build/nadir run --kit ihp-sg13g2 --corner tt --study cells

test: build
	ctest --test-dir build/cmake --output-on-failure -j $(JOBS)

liberty: build
	for corner in $(LIBERTY_CORNERS); do build/nadir liberty --corner $$corner -j $(JOBS) || exit 1; done

check: test liberty
	build/nadir check-baselines baselines
	signoff run signoff/nadir.toml
	signoff run signoff/calibration.toml
	signoff run signoff/liberty.toml
	build/nadir map-corners
	build/nadir paths -j $(JOBS)
	@echo "signoff/pending:"
	@cat signoff/pending
	build/nadir check-pending signoff/pending
