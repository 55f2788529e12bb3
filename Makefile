APT_PACKAGES := cmake g++ make patch rsync libtomlplusplus-dev catch2
JOBS := $(shell nproc)

.PHONY: deps build run test check

deps:
	@missing=""; \
	for package in $(APT_PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; done; \
	command -v ngspice >/dev/null 2>&1 || missing="$$missing ngspice libngspice0-dev"; \
	if [ -n "$$missing" ]; then \
	  echo "installing:$$missing"; \
	  apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y $$missing; \
	fi

build: deps
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release
	cmake --build build/cmake -j $(JOBS)

run: build
	build/nadir run --kit ihp-sg13g2 --corner tt --study devices
	build/nadir run --kit ihp-sg13g2 --corner tt --study cells

test: build
	ctest --test-dir build/cmake --output-on-failure

check: test
	build/nadir check-baselines baselines
	signoff run signoff/nadir.toml
	signoff run signoff/calibration.toml
	@echo "signoff/pending:"
	@cat signoff/pending
	build/nadir check-pending signoff/pending
