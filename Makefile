PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup build lane plots test pytest signoff release verdicts pending datasheet power-split clean bench-times bench-load run-times crossed layout-plot

all: build

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

GDS := build/gds/sampler.gds build/gds/sampler_bank.gds

build: setup build/channel.sp $(GDS)

build/channel.sp: snorx/model/channel.py
	$(PYTHON) -m snorx.model.channel $@

$(GDS) &: layout/sampler_bank.py
	$(PYTHON) layout/sampler_bank.py build/gds

layout-plot: $(GDS)
	$(PYTHON) layout/sampler_bank.py build/gds --plot docs/img/sampler_bank_layout.png

lane: build
	signoff sim signoff/snorx.toml lane --corner typ

pytest: build
	$(PYTHON) -m pytest -q tests

# the configurations run at once, because the sampler bank's short runs fill cores that the receiver's long
# lane and walk runs leave idle; each log is printed whole once both have ended
signoff: build
	@pids=""; for config in $(SIGNED); do \
		signoff run -j $(JOBS) $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNED); do cat build/signoff-$$(basename $$config .toml).log; done; \
	exit $$status

# the release bars on every configuration, outside CI; an open item fails it, so its verdict is recorded in
# build/release and only a run that could not be judged fails the target
release: build
	@mkdir -p build/release
	@for config in $(SIGNED); do \
		name=$$(basename $$config .toml); status=0; \
		signoff run -j $(JOBS) --release --out build/signoff/$$name.release $$config > build/release/$$name.log 2>&1 || status=$$?; \
		echo $$status > build/release/$$name.status; \
		cat build/release/$$name.log; \
		if [ "$$status" -gt 1 ]; then echo "the release run of $$config could not be judged (exit $$status)"; exit 1; fi; \
		tail -n 1 build/release/$$name.log | grep -q '^SIGNOFF ' || { echo "the release run of $$config printed no verdict"; exit 1; }; \
	done
	@$(MAKE) --no-print-directory verdicts

verdicts:
	@echo "release verdicts:"
	@for config in $(SIGNED); do \
		name=$$(basename $$config .toml); \
		test -s build/release/$$name.log || { echo "no release run of $$config"; exit 1; }; \
		echo "  $$name: $$(tail -n 1 build/release/$$name.log)"; \
	done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: pytest signoff pending run-times

# the lane's power by block at typ, from the typ lane run; one more lane transient to the end of the payload
power-split: setup
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m snorx.docgen.power_split $(LANE_RUN) --out build/power-split

# figure tables of the datasheet from the last sign-off run of each configuration, and the release verdicts
RUN_LABEL ?= the last sign-off run (make test)
POWER_LABEL ?= the last make power-split
RELEASE_LABEL ?= the last make release
POWER_CSV := build/power-split/power_split.csv
datasheet:
	$(PYTHON) -m snorx.docgen.datasheet docs/datasheet.md --readme README.md \
		$(if $(wildcard $(POWER_CSV)),--power "$(POWER_LABEL)=$(POWER_CSV)") \
		$(if $(wildcard build/release),--release "$(RELEASE_LABEL)=build/release") \
		--values "$(RUN_LABEL)=build/signoff/snorx/spec/values.csv" \
		--values "$(RUN_LABEL), sampler bank=build/signoff/sampler_bank/spec/values.csv"

clean:
	rm -rf build spec

# drawn from the typ runs of the lane and blocks benches; no simulation is run here
LANE_RUN ?= build/signoff/snorx.sim.lane/spec/lane/typ
BLOCKS_RUN ?= build/signoff/snorx.sim.blocks/spec/blocks/typ

plots: setup layout-plot
	$(PYTHON) -m snorx.model.channel build/channel.sp --plot docs/img/channel_loss.png
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m snorx.docgen.plots --lane $(LANE_RUN) --blocks $(BLOCKS_RUN) --out docs/img

# each bench of the sign-off configuration once at each of BENCH_CORNERS, one run at a time, with its CPU and
# wall time and those of every ngspice run inside it (cpu_times.tsv); failures are recorded too
BENCH_CORNERS ?= typ slow
BENCH_OUT ?= build/bench-times
BENCHES = $(shell awk '/^\[/ {inbench = ($$0 == "[[bench]]")} inbench && /^name *=/ {gsub(/[" ]/, ""); sub(/^name=/, ""); print}' signoff/snorx.toml)
bench-times: build
	@mkdir -p $(BENCH_OUT)
	@for corner in $(BENCH_CORNERS); do \
		: > $(BENCH_OUT)/$$corner.txt; \
		for bench in $(BENCHES); do \
			OPENBLAS_NUM_THREADS=1 /usr/bin/time -a -o $(BENCH_OUT)/$$corner.txt -f "$$bench $$corner %U s user %S s system %e s wall exit %x" \
				signoff sim -j 1 signoff/snorx.toml $$bench --corner $$corner --out $(BENCH_OUT)/$$bench.$$corner > $(BENCH_OUT)/$$bench.$$corner.log 2>&1 || true; \
		done; \
	done
	@$(PYTHON) -m snorx.docgen.bench_times $(BENCH_OUT) $(BENCH_CORNERS)

# every configuration's whole sign-off run as CI makes it, all runs at once on JOBS cores, into LOAD_OUT, with
# each bench's CPU and wall time over its corners and samples; the verdicts are printed, not judged
LOAD_OUT ?= build/bench-load
bench-load: build
	@mkdir -p $(LOAD_OUT)
	@for config in $(SIGNED); do \
		name=$$(basename $$config .toml); \
		signoff run -j $(JOBS) --out $(LOAD_OUT)/$$name $$config > $(LOAD_OUT)/$$name.log 2>&1 & \
	done; \
	wait; \
	for config in $(SIGNED); do \
		name=$$(basename $$config .toml); \
		echo "$$name: $$(tail -n 1 $(LOAD_OUT)/$$name.log)"; \
		$(PYTHON) -m snorx.docgen.bench_times --run $(LOAD_OUT)/$$name || exit 1; \
	done

# the same table from the last sign-off run of make test
run-times:
	@for config in $(SIGNED); do \
		name=$$(basename $$config .toml); echo "bench times of the $$name sign-off run:"; \
		$(PYTHON) -m snorx.docgen.bench_times --run build/signoff/$$name || exit 1; \
	done

# each block's shortest bench at the corners that cross the locked ones; run outside CI
CROSSED := slow_cold,fast_hot_low,slow_dev_fast_pass,fast_dev_slow_pass
crossed: build
	@for bench in rl flag swing offset; do signoff sim -j 2 benches/crossed.toml $$bench --corner $(CROSSED) || exit 1; done
