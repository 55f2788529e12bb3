APT_PACKAGES := cmake g++ make patch rsync libtomlplusplus-dev catch2 ccache
JOBS := $(shell nproc)
SHELL := /bin/bash
# Each part of CI prints its wall and processor time, children included
COST = TIMEFORMAT="cost $@: %R s wall, %U s user, %S s system"; time
cost = TIMEFORMAT="cost $(1): %R s wall, %U s user, %S s system"; time
# On fewer than four cores the two lanes of make check run one after the
# other: side by side on two cores the noise benches starved behind ten
# Liberty shards and passed signoff's time-out of 30 minutes.
LANES := $(shell [ $(JOBS) -ge 4 ] && echo 2 || echo 1)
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

# The compiler cache lives in build/ccache, so that it works with an empty HOME
# and every signoff fault copy of the build folder takes it along. Paths under
# the project are hashed relative to its root, so a copy elsewhere hits it.
CACHE_SETTINGS := CCACHE_DIR=$(CURDIR)/build/ccache CCACHE_BASEDIR=$(CURDIR)

build: deps
	$(COST) { export $(CACHE_SETTINGS); \
	  cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache && \
	  cmake --build build/cmake -j $(JOBS); }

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

# The noise configuration runs beside the others where the cores allow,
# because most of its time is three corners of one bench, each on one core.
check: test
	build/nadir check-baselines baselines
	$(MAKE) --no-print-directory -j $(LANES) --output-sync=target signoff-noise signoff-models
	@echo "signoff/pending:"
	@cat signoff/pending
	build/nadir check-pending signoff/pending

signoff-noise:
	$(call cost,signoff noise) signoff run signoff/noise.toml

signoff-models: liberty
	$(call cost,signoff nadir) signoff run signoff/nadir.toml
	$(call cost,signoff calibration) signoff run signoff/calibration.toml
	$(call cost,signoff liberty) signoff run signoff/liberty.toml
	$(call cost,map-corners) build/nadir map-corners
	$(call cost,playback) $(MAKE) --no-print-directory playback
	$(call cost,paths) build/nadir paths -j $(JOBS)
