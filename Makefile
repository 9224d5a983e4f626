# MAIZE: the main job (chip bench at the typical corner) and the tests.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/maize.toml
LFSR_CONFIG = signoff/maize_lfsr.toml
GDS = build/gds/maize_lfsr.gds
CHIP_RUN = build/chip_tt

.PHONY: chip test pytest signoff layout clean oppoints crossed rails logic flow datasheet cosim vmin_samples

# chip bench at tt, 500 Mchip/s, 128 chips: the run's own figures, then a plot of PNP-PNN and RFP-RFN
# signoff sim judges every chip row on the run it is given, so rows of other conditions (power_125,
# say) would read as missed and its status is non-zero on a healthy run. Its printout goes to a log,
# and the figures are measured again from the run's records; a run that left no record fails here.
chip: layout
	rm -rf $(CHIP_RUN)
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) chip --corner tt --at chip_rate=500 --at chips=128 --at vdd=1.8 \
		--at temp=27 --samples 0 -j 1 --out $(CHIP_RUN) > $(CHIP_RUN).log 2>&1 || true
	@run=$$(ls -d $(CHIP_RUN)/spec/chip/*/ 2>/dev/null | head -n 1); \
	echo "MAIZE chip bench: tt, 1.8 V, 27 C, 500 Mchip/s, 128 chips compared with the reference"; \
	echo "(extracted register, other blocks as schematics; simulator log in $(CHIP_RUN).log)"; \
	$(PYTHON) -m maize.chips --file "$${run}chip.dat" --latches "$${run}latches.dat" \
		--chip-rate 500 --chips 128
	$(PYTHON) -m maize.plot $$(ls $(CHIP_RUN)/spec/chip/*/chip.dat | head -n 1) build/chip_tt.png \
		--title "MAIZE chip bench, tt, 500 Mchip/s"

test: pytest signoff

# the drawn register, from its klayout.db script
layout: $(GDS)
$(GDS): layout/maize_lfsr.py
	$(PYTHON) layout/maize_lfsr.py

pytest:
	$(PYTHON) -m pytest -q

signoff: layout
	cat signoff/pending
	$(SIGNOFF) run $(LFSR_CONFIG)
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# operating points at ss_cold and ff_cold, both rates, from 128-chip runs (transient)
# signoff sim exits non-zero when any row misses at the corner it is given (the tt power rows
# at ss_cold, say), so its status is ignored here; maize.optable fails on a run that did not finish.
OP_RUNS = build/op_ss_cold_500 build/op_ss_cold_125 build/op_ff_cold_500 build/op_ff_cold_125
oppoints: layout
	rm -rf $(OP_RUNS)
	-$(SIGNOFF) sim $(CONFIG) chip --corner ss_cold --at chip_rate=500 --at chips=128 --at vdd=1.62 --at temp=-40 --samples 0 -j 1 --out build/op_ss_cold_500
	-$(SIGNOFF) sim $(CONFIG) chip --corner ss_cold --at chip_rate=125 --at chips=128 --at vdd=1.62 --at temp=-40 --samples 0 -j 1 --out build/op_ss_cold_125
	-$(SIGNOFF) sim $(CONFIG) chip --corner ff_cold --at chip_rate=500 --at chips=128 --at vdd=1.98 --at temp=-40 --samples 0 -j 1 --out build/op_ff_cold_500
	-$(SIGNOFF) sim $(CONFIG) chip --corner ff_cold --at chip_rate=125 --at chips=128 --at vdd=1.98 --at temp=-40 --samples 0 -j 1 --out build/op_ff_cold_125
	$(PYTHON) -m maize.optable doc/operating_points.md $(OP_RUNS)

# crossed corners, one short bench a block, outside CI; the results go into doc/corners.md
CROSSED = sweeps/crossed.toml
CROSSED_CORNERS = ff_hot_low,ss_lowrc_cold,ff_highrc_cold,sf_low,fs_low
crossed: layout
	-$(SIGNOFF) sim $(CROSSED) loop startup reset --corner $(CROSSED_CORNERS) --at chip_rate=125,500 -j 4 --out build/crossed/bias_reset
	-$(SIGNOFF) sim $(CROSSED) skew --corner $(CROSSED_CORNERS) --at chip_rate=125,500 -j 4 --out build/crossed/skew
	-$(SIGNOFF) sim $(CROSSED) race --corner $(CROSSED_CORNERS) --at chip_rate=500 -j 4 --out build/crossed/race
	-$(SIGNOFF) sim $(CROSSED) phase --corner $(CROSSED_CORNERS) --at chip_rate=500 -j 4 --out build/crossed/modulator
	-$(SIGNOFF) sim $(CROSSED) chip --corner $(CROSSED_CORNERS) --at chip_rate=500 --at chips=64 -j 4 --out build/crossed/chip

# chip bench with the register's hand-computed rail resistance, ss_cold, both rates, outside CI
rails: layout
	-$(SIGNOFF) sim $(CONFIG) rails --corner ss_cold --at chip_rate=125,500 --at chips=128 --at vdd=1.62 \
		--at temp=-40 --samples 0 -j 2 --out build/rails

# maize_ctrl: the Icarus bench and reset test, then the stock OpenROAD flow (about 3 min)
logic:
	sh rtl/run_logic.sh

flow:
	sh flow/run.sh

# datasheet curves from runs made here (chip bench at tt, model bench at both slow corners), and the
# electrical table and spectrum from a sign-off record (RECORD, by default the last `signoff run` of
# maize.toml, whose run folders hold every corner's figures)
RECORD ?= build/signoff/maize/spec
RECORD_RUN ?= the last sign-off run of signoff/maize.toml in build/signoff/maize
DATASHEET_CHIPS = build/datasheet/chip/spec/chip
DATASHEET_MODEL = build/datasheet/model/spec/model
datasheet: layout
	-$(SIGNOFF) sim $(CONFIG) chip --corner tt --at chip_rate=125,500 --at chips=32 --at vdd=1.62,1.8,1.98 \
		--at temp=27 --samples 0 -j 6 --out build/datasheet/chip
	-$(SIGNOFF) sim $(CONFIG) model --corner ss_cold,ss_hot --samples 0 -j 2 --out build/datasheet/model
	$(PYTHON) -m maize.datasheet power doc/datasheet_power.png $(DATASHEET_CHIPS)/*/chip.dat
	$(PYTHON) -m maize.datasheet waveform $(DATASHEET_CHIPS)/tt_chip_rate_500.0_chips_32.0_temp_27.0_vdd_1.8/chip.dat \
		500 doc/datasheet_wave_500.png
	$(PYTHON) -m maize.datasheet waveform $(DATASHEET_CHIPS)/tt_chip_rate_125.0_chips_32.0_temp_27.0_vdd_1.8/chip.dat \
		125 doc/datasheet_wave_125.png
	$(PYTHON) -m maize.datasheet probability doc/datasheet_probability.png $(DATASHEET_MODEL)/ss_cold \
		$(DATASHEET_MODEL)/ss_hot
	$(PYTHON) -m maize.datasheet spectrum $(RECORD) doc/datasheet_spectrum.png
	$(PYTHON) -m maize.datasheet table $(RECORD) doc/datasheet.md --run '$(RECORD_RUN)'

# transistors' Vmin of the twelve fixed-seed mismatch samples at ss_cold, each searched from the
# nominal sample's, against the model's 1% to 99% range; about 40 minutes on four workers, outside CI
VMIN_SAMPLES = build/vmin_samples
vmin_samples: layout
	rm -rf $(VMIN_SAMPLES)
	-$(SIGNOFF) sim $(CONFIG) model --corner ss_cold --samples 0 -j 1 --out $(VMIN_SAMPLES)/nominal
	start=$$(sed -n 's/^vmin_transistor_v = //p' $(VMIN_SAMPLES)/nominal/spec/model/ss_cold/command.log); \
	test -n "$$start" || { echo "vmin_samples: the nominal search gave no Vmin"; exit 1; }; \
	$(SIGNOFF) sim $(CONFIG) vmin_sample --corner ss_cold --samples 12 --at search_from=$$start -j 4 \
		--out $(VMIN_SAMPLES)/samples > $(VMIN_SAMPLES)/samples.log 2>&1 || true
	$(PYTHON) -m maize.vmin --table $(VMIN_SAMPLES)/nominal/spec/model/ss_cold/command.log \
		$(VMIN_SAMPLES)/samples/spec/vmin_sample/*/command.log > doc/vmin_samples.md

# maize_ctrl in Icarus through d_cosim, driving the whole circuit at tt (schematic register, carrier
# off) through one change from 500 to 125 Mchip/s, then the code after each release against the
# reference; about an hour, outside CI
cosim:
	mkdir -p build/cosim
	iverilog -g2012 -Wall -s maize_ctrl_cosim -o build/cosim/maize_ctrl_cosim.vvp rtl/maize_ctrl.sv \
		rtl/maize_ctrl_cosim.sv
	$(SIGNOFF) sim $(CONFIG) cosim --corner tt --schematic --samples 0 -j 1 --out build/cosim/run
