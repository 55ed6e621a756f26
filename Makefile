# skybiopot: make (the channel's benches at the typical corner) and make test (what CI runs).
SHELL := /bin/bash
CONFIG := signoff/skybiopot.toml
VENV := .venv
PY := $(VENV)/bin/python
# The benches of the rows (signoff/skybiopot.limits.toml).
ROW_BENCHES := tran ac noise cmrr thd power stab startup nef estep norestore
# The locked corners.
CORNERS := tt ss_cold ff_hot fs_hot

# The recorded runs below are lists of `signoff sim` lines, JOBS at a time (one ngspice thread
# each, its own --out folder, whose run.log holds the figures). A failed line is listed and the
# rest still run; the target then fails, but for estep and ready, whose misses are recorded.
JOBS ?= 4
RUN_ALL = xargs -P $(JOBS) -I{} sh -c '{} > /dev/null 2>&1 || { echo "failed: {}"; exit 1; }'

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/layout/sbp_core.gds build/layout/sbp_ota.gds build/layout/sbp_bias.gds

.PHONY: all tt test pytest signoff layout venv sizing prsweep headroom estep ready blocks crossings model model-noise model-linearity thd-corners psrr curves datasheet clean

all: tt

cells/sbp_channel.spice: cells/gen_channel.py
	python3 cells/gen_channel.py

# The drawn core: GDS of sbp_core, sbp_ota and sbp_bias from the Magic scripts (never committed),
# one Magic run each: a second GDS written in one run lost the bias resistor's marker layer.
$(LAYOUT_GDS) &: layout/sbp_core.tcl layout/sbp_ota.tcl layout/sbp_bias.tcl
	rm -rf build/layout build/layout.log && mkdir -p build
	for c in sbp_core sbp_ota sbp_bias; do $(MAGIC) layout/$$c.tcl >> build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }; done
	for g in $(LAYOUT_GDS); do test -s $$g || { tail -20 build/layout.log; echo "layout: $$g not written"; exit 1; }; done

layout: $(LAYOUT_GDS)

# Every row's bench at the typical corner, no mismatch: the channel's sign-off at typical.
# Only `signoff run` (make test) signs off.
tt: cells/sbp_channel.spice $(LAYOUT_GDS)
	@for b in $(ROW_BENCHES); do signoff sim $(CONFIG) $$b --corner tt --samples 0 || exit 1; done

$(PY):
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q numpy scipy cvxpy matplotlib pytest

venv: $(PY)

pytest: $(PY)
	$(PY) -m pytest -q tests

# The whole sign-off; its last line is the verdict. SIGNOFF OPEN exits 0 and lists what is
# pending; FAIL and ERROR exit non-zero.
signoff: cells/sbp_channel.spice $(LAYOUT_GDS)
	signoff run $(CONFIG)
	signoff run signoff/sbp_core.toml

test: pytest signoff

# The sizing program (sizing/README.md).
sizing: $(PY)
	$(PY) sizing/gp_size.py

# The pseudo-resistor's DC sweep at every corner.
prsweep:
	@for c in $(CORNERS); do signoff sim $(CONFIG) pr_dc --corner $$c --samples 0 --out build/signoff/pr_dc.$$c || exit 1; done

# The block benches at every corner.
blocks: $(LAYOUT_GDS)
	@{ for b in ota_ol bias_op bias_start settle_hold settle_det settle_sw pr_dc vref_op vref_xhigh; do for c in $(CORNERS); do \
	  echo "signoff sim $(CONFIG) $$b --corner $$c --samples 0 --out build/signoff/$$b.$$c"; done; done; \
	  for c in $(CORNERS); do echo "signoff sim signoff/sbp_core.toml core_ol --corner $$c --out build/signoff/core_ol.$$c"; done; } | $(RUN_ALL)

# Every saturated device of the extracted core, and the input window, at 1.35 V.
headroom: cells/sbp_channel.spice $(LAYOUT_GDS)
	@for c in $(CORNERS); do signoff sim $(CONFIG) headroom --corner $$c --samples 0 --at vdd=1.35 --out build/signoff/headroom.$$c || exit 1; done

# The long records below run on the schematic core (--schematic): the extracted core makes a
# 0.5 to 30 s transient about ten times slower. A run that does not recover is recorded, not fatal.
# +-300 mV steps on each electrode at every corner and at ff, 1.35 V: recovery time over a 1 s
# record (the restore rows run 0.3 s on the extracted core). The other electrode's step is set to 0
# so that the two rows' sweeps fold into one run.
estep: cells/sbp_channel.spice
	@for c in $(CORNERS) ff_hot:vdd=1.35; do for s in stepp=0.3:stepn=0 stepp=-0.3:stepn=0 stepn=0.3:stepp=0 stepn=-0.3:stepp=0; do \
	  k=$${c%%:*}; a=""; [ "$$c" != "$$k" ] && a="--at $${c#*:}"; \
	  echo "signoff sim $(CONFIG) estep --corner $$k --samples 0 --schematic --at $${s%%:*} --at $${s#*:} --at trec=1 $$a --out build/signoff/estep.$$c.$${s%%:*}"; \
	done; done | $(RUN_ALL) || echo "estep: the runs listed above failed or did not recover"

# Ready time after 10 us, 10 ms and 50 ms supply ramps and after en rising, every corner; and over
# five mismatch samples at tt.
ready: cells/sbp_channel.spice
	@{ for c in $(CORNERS); do for r in 10u 10m 50m; do \
	  echo "signoff sim $(CONFIG) ready --corner $$c --samples 0 --schematic --at tramp=$$r --out build/signoff/ready.$$c.$$r"; done; done; \
	  echo "signoff sim $(CONFIG) ready --corner tt --samples 5 --schematic --out build/signoff/ready.tt_mismatch"; } | $(RUN_ALL) || echo "ready: the runs listed above failed"

# Each block's shortest bench and the channel's short row benches at the crossings of the ranges
# (benches/crossings.toml); a row's own supplies (at) replace the corner's.
CROSSINGS := ff_hot_lv ss_hot ff_cold ff_cold_lv ss_rc_low ff_rc_high fs_cold_lv sf_cold_lv sf_hot_lv
crossings: cells/sbp_channel.spice $(LAYOUT_GDS)
	@{ for c in $(CROSSINGS); do for b in ota_ol bias_op pr_dc vref_op settle_hold settle_sw ac noise stab startup tran headroom; do \
	  echo "signoff sim benches/crossings.toml $$b --corner $$c --samples 0 --out build/signoff/crossings/$$b.$$c"; done; \
	  echo "signoff sim benches/crossings.toml ready --corner $$c --samples 0 --schematic --out build/signoff/crossings/ready.$$c"; done; } | $(RUN_ALL)

# The real-number model at every corner: its parameters from the corner's block runs, tones and
# the 10 s ECG-like record (model/model_bench.py, the bench `model`).
model: cells/sbp_channel.spice $(LAYOUT_GDS)
	@for c in $(CORNERS); do signoff sim $(CONFIG) model --corner $$c --samples 0 --out build/signoff/model.$$c || exit 1; done

# A 20 s noise record of the model at every corner, from the parameters of the last `signoff run`:
# too long for CI. Each corner's figures go to build/signoff/model_noise.CORNER.log; a corner that
# fails is listed, and the rest still run.
MODEL_RUNS := build/signoff/skybiopot/spec/model
model-noise: $(PY)
	@mkdir -p build/signoff; for cv in tt:1.5 ss_cold:1.35 ff_hot:1.8 fs_hot:1.35; do c=$${cv%%:*}; \
	  $(PY) model/long_noise.py $(MODEL_RUNS)/$$c/record/sbp_params.svh --vdd $${cv#*:} \
	  --out build/signoff/model_noise.$$c > build/signoff/model_noise.$$c.log || echo "model-noise: $$c failed"; \
	  cat build/signoff/model_noise.$$c.log; done

# THD of a 5 mVpp 100 Hz input at the corners that the row leaves out (tt, ff_hot, fs_hot), no mismatch.
thd-corners: cells/sbp_channel.spice $(LAYOUT_GDS)
	@for c in tt ff_hot fs_hot; do signoff sim $(CONFIG) thd --corner $$c --samples 0 --out build/signoff/thd.$$c || exit 1; done

# The model's linearity at every corner: gain and THD of a 100 Hz tone from 1 to 20 mVpp, and the
# largest amplitude within 1% THD (model/linearity.py), in build/signoff/model_linearity.CORNER.log.
model-linearity: $(PY)
	@mkdir -p build/signoff; for cv in tt:1.5 ss_cold:1.35 ff_hot:1.8 fs_hot:1.35; do c=$${cv%%:*}; \
	  $(PY) model/linearity.py $(MODEL_RUNS)/$$c/record/sbp_params.svh --vdd $${cv#*:} \
	  --out build/signoff/model_linearity.$$c > build/signoff/model_linearity.$$c.log || echo "model-linearity: $$c failed"; \
	  tail -n 1 build/signoff/model_linearity.$$c.log; done

# Supply rejection at 100 Hz and the reference's own noise through the channel, every corner.
psrr: cells/sbp_channel.spice $(LAYOUT_GDS)
	@for c in $(CORNERS); do signoff sim $(CONFIG) psrr --corner $$c --samples 0 --out build/signoff/psrr.$$c || exit 1; done

# The README's results and the datasheet's tables, typed out from the last `signoff run` and the
# recorded runs (blocks, psrr, model-noise, model-linearity, thd-corners, ready, estep,
# crossings); the datasheet's curves (doc/*.png) from the `signoff run` and `make psrr`.
datasheet: $(PY)
	python3 doc/results_table.py
	$(PY) doc/datasheet_tables.py

curves: $(PY)
	mkdir -p build/signoff/psrr_runs
	for c in $(CORNERS); do ln -sfn ../psrr.$$c/spec/psrr/$$c build/signoff/psrr_runs/$$c; done
	$(PY) doc/plot_curves.py --psrr build/signoff/psrr_runs

clean:
	rm -rf build
