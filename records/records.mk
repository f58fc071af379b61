# Recorded runs outside CI: make records, or one of the targets below

RECORDS_CONFIG := records/records.toml
RECORDS_RESULTS := records/results
RECORDS_CORNERS := tt slow_hot slow_cold fast_cold fast_hot_low
CROSSING_CORNERS := fast_hot_low slow_hot_low_passives fast_cold_high_passives

RECORDS_TARGETS := records-two-tone records-phase-network records-envelope-step \
	records-vctrl-sweep records-lin-disable-open records-ramp-rate records-two-tone-spacing \
	records-mismatch records-crossings records-linearizer-loss records-model records-power-up \
	records-load-pull records-package-substrate records-package-bonds records-package-variants \
	records-ground-paths records-floorplan-drc records-floorplan-diff-drc

# the differential driver
RECORDS_DIFF_TARGETS := records-diff-two-tone records-diff-spectrum records-diff-common-mode \
	records-diff-mismatch records-diff-balun records-diff-package-variants records-diff-straps \
	records-diff-cross records-diff-cross-variant records-diff-cross-product records-diff-cross-h2
DIFF_CORNERS := tt fast_cold
SPECTRUM_CORNERS := slow_cold tt

.PHONY: records records-diff $(RECORDS_TARGETS) $(RECORDS_DIFF_TARGETS)

# Keep to one simulation at a time, even under make -j.
.NOTPARALLEL: records records-diff $(RECORDS_TARGETS) $(RECORDS_DIFF_TARGETS)

records: $(RECORDS_TARGETS) records-diff

records-diff: $(RECORDS_DIFF_TARGETS)

$(RECORDS_TARGETS) $(RECORDS_DIFF_TARGETS): | venv layout $(EXTRACTED)

# make's call splits its arguments at commas, so a list of values in them is written with $(comma)
comma := ,

# BENCH CORNER: name=number, name=number ... A run of samples alone prints one mismatch line
# instead, each value as low..high(sigma number).
figure_value = [-+.0-9e]+(\(sigma [-+.0-9e]+\))?
figures_line = ^$(1) $$corner( [^:]*)?: [a-z0-9_]+=$(figure_value)(, [a-z0-9_]+=$(figure_value))*$$

# record_bench: bench, target name, corners, more signoff sim options, results file (default: the bench)
# Every run appends what signoff prints, errors included, to the bench's results file. We also
# look for the figures line, because signoff sim exits with 0 when a deck prints no figures.
define record_bench
	@mkdir -p $(RECORDS_RESULTS)
	@test -f $(RECORDS_RESULTS)/$(or $(5),$(1)).txt || \
		echo "Written by make $(2) from $(RECORDS_CONFIG)." > $(RECORDS_RESULTS)/$(or $(5),$(1)).txt
	@for corner in $(3); do \
		log=$$(mktemp) || exit 1; \
		echo "signoff sim $(RECORDS_CONFIG) $(1) --corner $$corner $(4)"; \
		signoff sim $(RECORDS_CONFIG) $(1) --corner $$corner $(4) > $$log 2>&1; \
		status=$$?; \
		if [ $$status -eq 0 ] && ! grep -Eq "$(call figures_line,$(1))" $$log; then \
			echo "records: $(1) printed no figures at $$corner" >> $$log; \
			status=1; \
		fi; \
		cat $$log; \
		cat $$log >> $(RECORDS_RESULTS)/$(or $(5),$(1)).txt; \
		rm -f $$log; \
		test $$status -eq 0 || exit $$status; \
	done
endef

# each corner sets its own tone level from its own compression run
records-two-tone:
	$(call record_bench,two_tone,$@,$(RECORDS_CORNERS))

# the 20 MHz runs are part of records-two-tone
records-two-tone-spacing:
	$(call record_bench,two_tone_2mhz,$@,$(RECORDS_CORNERS))

# ten fixed-seed samples, five simulations at a time
records-mismatch:
	$(call record_bench,compression,$@,tt,--samples 10 -j 5)

# the shortest bench of each block at the crossings, and the ramp where a block stops working
records-crossings:
	$(call record_bench,sparams,$@,$(CROSSING_CORNERS),--samples 0)
	$(call record_bench,quiescent,$@,$(CROSSING_CORNERS),--samples 0)
	$(call record_bench,compression,$@,$(CROSSING_CORNERS),--samples 0)

records-phase-network:
	$(call record_bench,phase_network,$@,tt)

records-envelope-step:
	$(call record_bench,envelope_step,$@,tt)

records-vctrl-sweep:
	$(call record_bench,vctrl_sweep,$@,$(RECORDS_CORNERS))

records-lin-disable-open:
	$(call record_bench,lin_disable_open,$@,tt)

# the product and the gate-at-AC-ground variant in one deck, two ramps
records-linearizer-loss:
	$(call record_bench,linearizer_loss,$@,tt,--samples 0)

# the CI ramp is 1.6 us, so this halves its rate
records-ramp-rate:
	$(call record_bench,compression,$@,tt,--at ramp=3200n --samples 0)

# the model beside the transistor two-tone of each corner, so records-two-tone comes first
records-model:
	$(call record_bench,model,$@,$(RECORDS_CORNERS),--samples 0)

# board supply ramped in 100 ns with the package in place, thin-oxide stress only
records-power-up:
	$(call record_bench,power_up,$@,fast_cold,--samples 0)

# the drain load for the output network, at the typical corner and the one that sets OP1dB
records-load-pull:
	$(call record_bench,load_pull,$@,tt slow_hot,--samples 0)

# the package with two coupled bonds a ground pin, from 1 ohm between the grounds to the
# floorplan's lower bound
records-package-substrate:
	$(call record_bench,package,$@,$(RECORDS_CORNERS),--samples 0 --at r_substrate=1$(comma)3$(comma)5$(comma)7$(comma)10$(comma)27)

# one, two and three coupled bonds a ground pin, at 1 ohm and at the lower bound
records-package-bonds:
	$(call record_bench,package,$@,$(RECORDS_CORNERS),--samples 0 --at ground_bonds=1$(comma)2$(comma)3 --at r_substrate=1$(comma)27)

# package variations, each alone and in pairs, after the package as it is; one point a run, so
# that every run is checked for its figures line
# make records-package-variants RECORDS_CORNERS=slow_cold runs one corner.
supply_side_by_side := --at supply_side_by_side=1
ground_side_by_side := --at ground_side_by_side=1
pitch_100 := --at bond_pitch=1e-4
die_attach_1 := --at die_attach=1
die_attach_10 := --at die_attach=10
substrate_15 := --at r_substrate=15

records-package-variants:
	$(call record_bench,package_variants,$@,$(RECORDS_CORNERS),--samples 0)
	$(call record_bench,package_variants,$@,$(RECORDS_CORNERS),--samples 0 $(supply_side_by_side))
	$(call record_bench,package_variants,$@,$(RECORDS_CORNERS),--samples 0 $(ground_side_by_side))
	$(call record_bench,package_variants,$@,$(RECORDS_CORNERS),--samples 0 $(pitch_100))
	$(call record_bench,package_variants,$@,$(RECORDS_CORNERS),--samples 0 $(die_attach_1))
	$(call record_bench,package_variants,$@,$(RECORDS_CORNERS),--samples 0 $(die_attach_10))
	$(call record_bench,package_variants,$@,$(RECORDS_CORNERS),--samples 0 $(substrate_15))
	$(call record_bench,package_variants,$@,$(RECORDS_CORNERS),--samples 0 $(supply_side_by_side) $(ground_side_by_side))
	$(call record_bench,package_variants,$@,$(RECORDS_CORNERS),--samples 0 $(supply_side_by_side) $(pitch_100))
	$(call record_bench,package_variants,$@,$(RECORDS_CORNERS),--samples 0 $(supply_side_by_side) $(die_attach_1))
	$(call record_bench,package_variants,$@,$(RECORDS_CORNERS),--samples 0 $(supply_side_by_side) $(die_attach_10))
	$(call record_bench,package_variants,$@,$(RECORDS_CORNERS),--samples 0 $(supply_side_by_side) $(substrate_15))
	$(call record_bench,package_variants,$@,$(RECORDS_CORNERS),--samples 0 $(ground_side_by_side) $(pitch_100))
	$(call record_bench,package_variants,$@,$(RECORDS_CORNERS),--samples 0 $(ground_side_by_side) $(die_attach_1))
	$(call record_bench,package_variants,$@,$(RECORDS_CORNERS),--samples 0 $(ground_side_by_side) $(die_attach_10))
	$(call record_bench,package_variants,$@,$(RECORDS_CORNERS),--samples 0 $(ground_side_by_side) $(substrate_15))
	$(call record_bench,package_variants,$@,$(RECORDS_CORNERS),--samples 0 $(pitch_100) $(die_attach_1))
	$(call record_bench,package_variants,$@,$(RECORDS_CORNERS),--samples 0 $(pitch_100) $(die_attach_10))
	$(call record_bench,package_variants,$@,$(RECORDS_CORNERS),--samples 0 $(pitch_100) $(substrate_15))
	$(call record_bench,package_variants,$@,$(RECORDS_CORNERS),--samples 0 $(die_attach_1) $(substrate_15))
	$(call record_bench,package_variants,$@,$(RECORDS_CORNERS),--samples 0 $(die_attach_10) $(substrate_15))

# The differential driver with each linearizer gate on the other half's interstage node through
# one MIM, and the product beside it, every differential row at its own corners. Both go to
# diff_cross.txt. The two parts can run as two makes side by side, because their benches have
# run folders of their own.
DIFF_CROSS_RAMP_CORNERS := tt slow_hot slow_cold fast_cold
DIFF_CROSS_SPARAMS_CORNERS := tt fast_cold
DIFF_CROSS_PACKAGE_CORNERS := slow_cold fast_cold
substrate_1_27 := --at r_substrate=1$(comma)27

records-diff-cross: records-diff-cross-variant records-diff-cross-product records-diff-cross-h2

records-diff-cross-variant:
	$(call record_bench,lin_gate_drive_cross,$@,tt,--samples 0,diff_cross)
	$(call record_bench,sparams_diff_cross,$@,$(DIFF_CROSS_SPARAMS_CORNERS),--samples 0,diff_cross)
	$(call record_bench,package_diff_cross,$@,$(DIFF_CROSS_PACKAGE_CORNERS),--samples 0 $(substrate_1_27),diff_cross)
	$(call record_bench,compression_diff_cross,$@,$(DIFF_CROSS_RAMP_CORNERS),--samples 0,diff_cross)

records-diff-cross-product:
	$(call record_bench,lin_gate_drive,$@,tt,--samples 0,diff_cross)
	$(call record_bench,sparams_diff,$@,$(DIFF_CROSS_SPARAMS_CORNERS),--samples 0,diff_cross)
	$(call record_bench,package_diff,$@,$(DIFF_CROSS_PACKAGE_CORNERS),--samples 0 $(substrate_1_27),diff_cross)
	$(call record_bench,compression_diff,$@,$(DIFF_CROSS_RAMP_CORNERS),--samples 0,diff_cross)

# quiescent power of both chains, then H2 over the ten fixed-seed samples at the product's drive,
# two simulations at a time
records-diff-cross-h2:
	$(call record_bench,quiescent_diff_cross,$@,tt,--samples 0,diff_cross)
	$(call record_bench,quiescent_diff,$@,tt,--samples 0,diff_cross)
	$(call record_bench,h2_diff_cross,$@,tt,--samples 10 -j 2,diff_cross)
	$(call record_bench,h2_diff,$@,tt,--samples 10 -j 2,diff_cross)

# the chain in the package with the grounds 1 Mohm apart, each ground lead at the carrier
records-ground-paths:
	$(call record_bench,ground_paths,$@,tt slow_cold fast_cold)

# The floorplan is no cell of a signoff configuration, so its DRC is a recorded run: the kit's
# KLayout deck on one thread over the whole floorplan, every cell in place.
FLOORPLAN_DRC := build/floorplan/drc
records-floorplan-drc: layout
	@mkdir -p $(RECORDS_RESULTS) $(FLOORPLAN_DRC)
	@rm -f $(FLOORPLAN_DRC)/floorplan.lyrdb
	@test -f $(RECORDS_RESULTS)/floorplan_drc.txt || \
		echo "Written by make $@: the kit's KLayout deck (feol, beol, offgrid) on build/layout/floorplan.gds, one thread." > $(RECORDS_RESULTS)/floorplan_drc.txt
	@klayout -b -r $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
		-rd input=$(CURDIR)/build/layout/floorplan.gds -rd report=$(CURDIR)/$(FLOORPLAN_DRC)/floorplan.lyrdb \
		-rd top_cell=floorplan -rd topcell=floorplan -rd thr=1 -rd threads=1 -rd feol=1 -rd beol=1 -rd offgrid=1 \
		> $(FLOORPLAN_DRC)/klayout.log 2>&1 || { tail -n 20 $(FLOORPLAN_DRC)/klayout.log; exit 1; }
	@grep -q "</report-database>" $(FLOORPLAN_DRC)/floorplan.lyrdb || { echo "records: no DRC report" >&2; exit 1; }
	@items=$$(grep -c "<item>" $(FLOORPLAN_DRC)/floorplan.lyrdb); \
		line="floorplan drc at $$(git rev-parse --short HEAD): items=$$items"; \
		echo "$$line"; echo "$$line" >> $(RECORDS_RESULTS)/floorplan_drc.txt; \
		sed -n '/<items>/,/<\/items>/p' $(FLOORPLAN_DRC)/floorplan.lyrdb | grep -o "<category>[^<]*</category>" | \
		sort | uniq -c | tee -a $(RECORDS_RESULTS)/floorplan_drc.txt

# the differential floorplan, the same deck and thread
FLOORPLAN_DIFF_DRC := build/floorplan_diff/drc
records-floorplan-diff-drc: layout
	@mkdir -p $(RECORDS_RESULTS) $(FLOORPLAN_DIFF_DRC)
	@rm -f $(FLOORPLAN_DIFF_DRC)/floorplan_diff.lyrdb
	@test -f $(RECORDS_RESULTS)/floorplan_diff_drc.txt || \
		echo "Written by make $@: the kit's KLayout deck (feol, beol, offgrid) on build/layout/floorplan_diff.gds, one thread." > $(RECORDS_RESULTS)/floorplan_diff_drc.txt
	@klayout -b -r $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
		-rd input=$(CURDIR)/build/layout/floorplan_diff.gds -rd report=$(CURDIR)/$(FLOORPLAN_DIFF_DRC)/floorplan_diff.lyrdb \
		-rd top_cell=floorplan_diff -rd topcell=floorplan_diff -rd thr=1 -rd threads=1 -rd feol=1 -rd beol=1 -rd offgrid=1 \
		> $(FLOORPLAN_DIFF_DRC)/klayout.log 2>&1 || { tail -n 20 $(FLOORPLAN_DIFF_DRC)/klayout.log; exit 1; }
	@grep -q "</report-database>" $(FLOORPLAN_DIFF_DRC)/floorplan_diff.lyrdb || { echo "records: no DRC report" >&2; exit 1; }
	@items=$$(grep -c "<item>" $(FLOORPLAN_DIFF_DRC)/floorplan_diff.lyrdb); \
		line="floorplan_diff drc at $$(git rev-parse --short HEAD): items=$$items"; \
		echo "$$line"; echo "$$line" >> $(RECORDS_RESULTS)/floorplan_diff_drc.txt; \
		sed -n '/<items>/,/<\/items>/p' $(FLOORPLAN_DIFF_DRC)/floorplan_diff.lyrdb | grep -o "<category>[^<]*</category>" | \
		sort | uniq -c | tee -a $(RECORDS_RESULTS)/floorplan_diff_drc.txt

# differential driver: stability and common mode
# the product on ideal pins and in the package at 1 ohm, then the damping choices of
# records/diff_damping.spice: the gain-stage tap shorted, the drain chokes at k 0.7 and uncoupled
records-diff-common-mode:
	$(call record_bench,diff_common_mode,$@,$(RECORDS_CORNERS))
	$(call record_bench,diff_common_mode_package,$@,$(RECORDS_CORNERS),--at r_substrate=1)
	$(call record_bench,diff_damping,$@,$(RECORDS_CORNERS),--at tap_short=1)
	$(call record_bench,diff_damping,$@,$(RECORDS_CORNERS),--at choke_k=0.7$(comma)0 -j 2)
	$(call record_bench,diff_damping_package,$@,$(RECORDS_CORNERS),--at r_substrate=1 --at tap_short=1)
	$(call record_bench,diff_damping_package,$@,$(RECORDS_CORNERS),--at r_substrate=1 --at choke_k=0.7$(comma)0 -j 2)

# ten fixed-seed samples of the diff_rejection_mismatch row, two simulations at a time
# The bench has no row without samples, so signoff prints the spread alone and no figures line
# for record_bench to find. We look for the spread instead, then take each sample's figures
# from its post.log.
DIFF_SAMPLES := 1 2 3 4 5 6 7 8 9 10
DIFF_SAMPLE_RUNS := build/signoff/pa_driver_records.sim.diff_mismatch/spec/diff_mismatch
records-diff-mismatch:
	@mkdir -p $(RECORDS_RESULTS)
	@test -f $(RECORDS_RESULTS)/diff_mismatch.txt || \
		echo "Written by make $@ from $(RECORDS_CONFIG)." > $(RECORDS_RESULTS)/diff_mismatch.txt
	@log=$$(mktemp) || exit 1; \
		echo "signoff sim $(RECORDS_CONFIG) diff_mismatch --corner tt --samples $(words $(DIFF_SAMPLES)) -j 2"; \
		signoff sim $(RECORDS_CONFIG) diff_mismatch --corner tt --samples $(words $(DIFF_SAMPLES)) -j 2 > $$log 2>&1; \
		status=$$?; \
		if [ $$status -eq 0 ] && ! grep -Eq "^diff_mismatch tt mismatch: .*rejection_db=[-+.0-9e]+\.\." $$log; then \
			echo "records: diff_mismatch printed no spread at tt" >> $$log; \
			status=1; \
		fi; \
		cat $$log; \
		cat $$log >> $(RECORDS_RESULTS)/diff_mismatch.txt; \
		rm -f $$log; \
		test $$status -eq 0 || exit $$status
	@for sample in $(DIFF_SAMPLES); do \
		log=$(DIFF_SAMPLE_RUNS)/tt_sample_$$sample/post.log; \
		line=$$(awk -F' = ' '$$1 ~ /^(dd21_db|cc21_db|rejection_db)$$/ {printf "%s%s=%s", sep, $$1, $$2; sep = ", "}' $$log) || exit 1; \
		case "$$line" in *dd21_db=*cc21_db=*rejection_db=*) ;; *) echo "records: $$log holds no rejection" >&2; exit 1;; esac; \
		echo "diff_mismatch tt sample $$sample: $$line" | tee -a $(RECORDS_RESULTS)/diff_mismatch.txt; \
	done

# each mode with the other mode's ports open and shorted, in the package
records-diff-balun:
	$(call record_bench,diff_balun,$@,$(RECORDS_CORNERS),--at r_substrate=1$(comma)27 -j 2)

# one bond a ground pin, then both pin pairs side by side
records-diff-package-variants:
	$(call record_bench,diff_package_variants,$@,$(RECORDS_CORNERS),--at ground_bonds=1 --at r_substrate=1$(comma)27 -j 2)
	$(call record_bench,diff_package_variants,$@,$(RECORDS_CORNERS),$(supply_side_by_side) $(ground_side_by_side) --at r_substrate=1$(comma)27 -j 2)

# every ground strap twice as long as drawn, in a copy of the runs under build/records
LONG_STRAPS := build/records/floorplan_diff_runs_long_straps.spice
records-diff-straps:
	@mkdir -p $(dir $(LONG_STRAPS))
	python3 records/long_straps.py spice/floorplan_diff_runs.spice $(LONG_STRAPS)
	$(call record_bench,diff_straps,$@,$(RECORDS_CORNERS),--at r_substrate=1$(comma)27 -j 2)

# each corner sets its tone level from its own differential compression run
records-diff-two-tone:
	$(call record_bench,two_tone_diff,$@,$(DIFF_CORNERS),--samples 0)

# one tone 3 dB past each corner's own input 1-dB point, in the package
records-diff-spectrum:
	$(call record_bench,spectrum_diff,$@,$(SPECTRUM_CORNERS),--samples 0)
