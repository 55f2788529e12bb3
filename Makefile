APT_PACKAGES := cmake g++ make patch rsync libtomlplusplus-dev catch2
JOBS := $(shell nproc)
SHELL := /bin/bash
# Each part of CI prints its wall and processor time, children included
COST = TIMEFORMAT="cost $@: %R s wall, %U s user, %S s system"; time
LIBERTY_CORNERS := tt_1p20V_25C ss_1p08V_125C ff_1p32V_m40C tt_0p60V_27C ss_0p40V_27C
# The Liberty corners run side by side, since the longest noise shard of a
# corner runs for minutes on one core after its other shards are done.
LIBERTY_RUNS := $(LIBERTY_CORNERS:%=liberty-%)
LIBERTY_WORKERS := 2

.PHONY: deps build run test liberty $(LIBERTY_RUNS) playback check signoff-noise signoff-models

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
	$(COST) { cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release && cmake --build build/cmake -j $(JOBS); }

run: build
	build/nadir run --kit ihp-sg13g2 --corner tt --study devices
	build/nadir run --kit ihp-sg13g2 --corner tt --study cells

test: build
	$(COST) ctest --test-dir build/cmake --output-on-failure -j $(JOBS)

liberty: build
	$(MAKE) --no-print-directory -j $(words $(LIBERTY_CORNERS)) --output-sync=target $(LIBERTY_RUNS)

$(LIBERTY_RUNS): liberty-%:
	$(COST) build/nadir liberty --corner $* -j $(LIBERTY_WORKERS)

# Plays back the libraries already written and writes none itself. A corner
# whose library is not written fails unless its row stands in signoff/pending.
# Every corner runs before the target fails, so that one run names each miss.
playback: build
	status=0; \
	for corner in $(LIBERTY_CORNERS); do build/nadir playback --corner $$corner -j $(JOBS) || status=1; done; \
	exit $$status

# The noise configuration runs beside the others, because most of its time is
# three corners of one bench, each on one core.
check: test
	build/nadir check-baselines baselines
	$(MAKE) --no-print-directory -j 2 --output-sync=target signoff-noise signoff-models
	@echo "signoff/pending:"
	@cat signoff/pending
	build/nadir check-pending signoff/pending

signoff-noise:
	$(COST) signoff run signoff/noise.toml

signoff-models: liberty
	$(COST) signoff run signoff/nadir.toml
	$(COST) signoff run signoff/calibration.toml
	$(COST) signoff run signoff/liberty.toml
	$(COST) build/nadir map-corners
	$(COST) $(MAKE) --no-print-directory playback
	$(COST) build/nadir paths -j $(JOBS)
