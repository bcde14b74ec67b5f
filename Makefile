# eisvogel-front
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PYTHONDONTWRITEBYTECODE = 1

.PHONY: test pytest signoff demo crossings sweeps layout pictures datasheet wiring

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest: layout
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# drawn cells, from their Magic scripts
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := lna_in lna_gm2 lna_buf rf_dcblock lna_bias fbb_dac fbb_amp
LAYOUTS := $(LEAVES) eisvogel_core

layout: $(LAYOUTS:%=build/layout/%.mag)

# Magic waits on its console after a script error, so stdin is closed and the .mag must appear.
build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1
	@test -f $@ || { tail -20 build/layout/$*.log; exit 1; }

# the core places the drawn leaves, and writes its LEF abstract beside its .mag
build/layout/eisvogel_core.mag: $(LEAVES:%=build/layout/%.mag)

# the chain's wire loads, from the core's extraction less the leaves that the chain extracts itself;
# RUN names the commit or run in the generated file's header
wiring: layout
	@test -n "$(RUN)" || { echo "usage: make wiring RUN=..." >&2; exit 2; }
	signoff extract signoff/eisvogel_core.toml
	@set -e; for leaf in rf_dcblock lna_in lna_gm2 lna_buf fbb_amp; do signoff extract signoff/$$leaf.toml; done
	$(PYTHON) -m eisvogel.wiring "$(RUN)"

pictures: layout
	$(PYTHON_EXE) doc/plot_layout.py

# datasheet plots from the last whole signoff run of signoff/eisvogel.toml
datasheet: pictures
	$(PYTHON) doc/plot_datasheet.py build/signoff/eisvogel/spec

# every configuration, whole; exits non-zero on SIGNOFF FAIL or ERROR
signoff: layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# the whole chain at typical: gain, NF, S11 and supply current after the trim
# A missed row makes signoff sim exit non-zero, so the demo fails only when no figure came back.
demo: layout
	@mkdir -p build
	@signoff sim signoff/eisvogel.toml rf --corner tt > build/demo.log 2>&1 || true
	@grep -E '^rf tt:' build/demo.log | tr ',' '\n' \
		| grep -E ' (code|gain_db|nf_db|s11_max_db|idd_ma)=' || { cat build/demo.log; exit 1; }
	@grep -E '^row (gain_typ|nf|s11),' build/demo.log

# each block's shortest bench once at the crossings of the ranges, outside CI; logs in build/crossings
# rf runs without its mismatch samples there, which would be 20 runs a crossing; trim keeps them for the
# trim window.
CROSSING_CONFIG := signoff/crossings/eisvogel.toml
CROSSING_CORNERS := ss_cold_hi ff_hot_lo ss_cold_rclow ff_hot_rchigh ss_hot_lo
CROSSING_BENCHES := in_op amp_dc loop startup startup_slow trim rf quiet
# typical and fast transistors at the ends of supply and temperature, for rf alone
CROSSING_RF_CORNERS := tt_cold_lo ff_cold_lo tt_cold_hi tt_hot_lo tt_hot_hi ff_cold_hi

crossings:
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  ( for corner in $(CROSSING_CORNERS) $$( [ $$bench = rf ] && echo $(CROSSING_RF_CORNERS) ); do \
	      signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner $$( [ $$bench = in_op ] && echo --schematic ) \
	        $$( [ $$bench = rf ] && echo --samples 0 ) > build/crossings/$$bench.$$corner.log 2>&1; \
	    done ) & \
	done; wait
	@signoff sim signoff/eisvogel.toml trim --corner ff_hot --samples 20 -j 3 > build/crossings/trim.ff_samples.log 2>&1 || true
	@for log in build/crossings/*.log; do echo "== $$log"; grep -E '^(row|[a-z_0-9]+ [a-z_0-9]+.*: )' $$log | cut -c1-400; done

# the trim over many mismatch samples and IIP3 at the end codes and the trimmed code, outside CI;
# logs in build/sweeps
SWEEP_CORNERS := tt ss_cold ff_hot
SWEEP_SAMPLES := 150

# One pipeline per corner with -j 1 keeps three simulations at once, because signoff sim otherwise
# starts every sample together.
sweeps: layout
	@rm -rf build/sweeps && mkdir -p build/sweeps
	@for corner in $(SWEEP_CORNERS); do \
	  ( signoff sim signoff/eisvogel.toml trim --corner $$corner --samples $(SWEEP_SAMPLES) -j 1 \
	      --out build/sweeps/trim.$$corner > build/sweeps/trim.$$corner.log 2>&1; \
	    signoff sim signoff/eisvogel.toml iip3 --corner $$corner -j 1 --out build/sweeps/iip3.$$corner \
	      --at code=$$($(PYTHON) -m eisvogel.sweeps codes build/sweeps/trim.$$corner) \
	      > build/sweeps/iip3.$$corner.log 2>&1 ) & \
	done; wait
	@for log in build/sweeps/*.log; do echo "== $$log"; grep -E '^row ' $$log | cut -c1-300; done
	@$(PYTHON) -m eisvogel.sweeps summary build/sweeps $(SWEEP_CORNERS) | tee build/sweeps/summary.txt
