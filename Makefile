CORNERS := tt ss_cold ff_hot
CORNER ?= tt
SEED ?= 1
CONFIG := signoff/readout.toml
PYTHON ?= python3
PYTHON_EXE ?= python3
export PDK ?= ihp-sg13g2
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS := build/gds/charge_amp.gds
EXTRACTED := build/extracted/charge_amp.spice
SIMNET := build/extracted/charge_amp_sim.spice

.PHONY: sim cal forced crossings frames sign model datasheet test pytest logic cosim layout pex vth check-corner check-seed clean

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make: no corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

check-seed:
	@case "$(SEED)" in ''|*[!0-9]*|0*) echo "make: seed '$(SEED)' is not a positive whole number; the cal bench takes SEED=1, 2, 3 ..." >&2; exit 2;; esac

build/cosim/cal_ctrl.so: rtl/cal_ctrl.sv scripts/build_cosim.sh
	sh scripts/build_cosim.sh

cosim: build/cosim/cal_ctrl.so

# conversion at +16 g: density, prediction, error, power, trim code, swings, CPU per frame
sim: check-corner cosim $(SIMNET)
	signoff sim $(CONFIG) conv_p16 -D budget=signoff/budget-full.toml --corner $(CORNER) --out build/signoff/sim-$(CORNER)

# calibration at +16 g on the two mismatch samples of draw SEED: trim code, offset before and after trim
cal: check-corner check-seed cosim $(SIMNET)
	signoff sim $(CONFIG) cal -D budget=signoff/budget-full.toml --corner $(CORNER) --samples 2 --seed $(SEED) --out build/signoff/cal-$(CORNER)-$(SEED)

# conversion at -16 g with the logic levels forced (trim code 16, no search): density and CPU per frame
forced: check-corner $(SIMNET)
	signoff sim $(CONFIG) conv_forced -D budget=signoff/budget-full.toml --corner $(CORNER) --out build/signoff/forced-$(CORNER)

# each block's shortest bench once at the crossings of the supply, temperature and process ranges
CROSSINGS := slow_cold_high fast_hot_low slow_mos_best_passives fast_mos_worst_passives
crossings: $(SIMNET)
	@failed=0; for corner in $(CROSSINGS); do \
	  case $$corner in slow*) temp=-40;; *) temp=85;; esac; \
	  for bench in stage_ac stage_step loops startup sign; do \
	    signoff sim crossings/crossings.toml $$bench --corner $$corner --at temp=$$temp \
	      --out build/crossings/$$bench-$$corner || failed=$$((failed + 1)); \
	  done; \
	done; echo "crossings: $$failed runs failed"; test $$failed -eq 0

# ten whole-circuit frames from power-up: CPU seconds and Newton iterations per frame
frames: check-corner cosim $(SIMNET)
	signoff sim $(CONFIG) frames10 --corner $(CORNER) --out build/signoff/frames-$(CORNER)

# int1's step in each chop state with the logic forced
sign: check-corner $(SIMNET)
	signoff sim $(CONFIG) sign --corner $(CORNER) --out build/signoff/sign-$(CORNER)

# behavioural model from its own block runs at CORNER: SNDR and HD3 of a 16 g tone, 2^17 frames
model: check-corner $(SIMNET)
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/signoff/model-$(CORNER)

# the calibration logic's self-checking bench, its reset test and its OpenROAD flow, as the sign-off
# configuration runs them; a failure in one still runs the others
logic:
	@failed=0; \
	signoff sim $(CONFIG) logic_tb --out build/signoff/logic || failed=1; \
	signoff sim $(CONFIG) logic_reset --out build/signoff/logic_reset || failed=1; \
	signoff sim $(CONFIG) logic_flow --out build/signoff/logic_flow || failed=1; \
	test $$failed -eq 0

# the datasheet's tables and plots from the latest whole signoff run of the readout (make test)
RUN ?= the signoff run of the readout at commit $(shell git rev-parse --short HEAD 2>/dev/null)
datasheet:
	$(PYTHON) -m scripts.datasheet --values build/signoff/readout/spec/values.csv --run "$(RUN)" --out doc/datasheet

pytest:
	$(PYTHON) -m pytest -q tests

# the converter stage drawn by its script; $(PYTHON_EXE) is the Python that has the klayout module
$(GDS): layout/charge_amp.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(PYTHON_EXE) layout/charge_amp.py $@

# the drawing and the kit's DRC deck (main and extra rules, no density), one thread
layout: $(GDS)
	rm -rf build/drc
	$(PYTHON_EXE) $(KLAYOUT_TECH)/tech/drc/run_drc.py --path $(GDS) --topcell charge_amp --run_dir build/drc \
	  --mp 1 --run_mode flat --no_density

# LVS against the schematic and capacitance-only extraction, then the fingers merged for the readout's benches
$(EXTRACTED): $(GDS) cells/charge_amp.spice cells/ota_fc.spice
	signoff extract signoff/charge_amp.toml charge_amp

$(SIMNET): $(EXTRACTED) layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $(EXTRACTED) $@

pex: $(SIMNET)

# both configurations side by side: the drawn stage's checks run mostly on one core while the
# readout's benches fill the others; its report follows the readout's, and a failure in one still runs the other
test: pytest cosim $(SIMNET)
	@signoff run signoff/charge_amp.toml > build/charge_amp.log 2>&1 & amp=$$!; \
	failed=0; signoff run $(CONFIG) || failed=1; \
	wait $$amp || failed=1; cat build/charge_amp.log; test $$failed -eq 0

clean:
	rm -rf build

# sg13_lv threshold at ss_cold, for sizing the mid-rail switches
vth:
	mkdir -p build/vth
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/char/vth.sp build/vth/
	cd build/vth && ngspice -b vth.sp
