# wing-tune: make targets
#   make test          the measurement scripts' tests (tcltest)
#   make sim           the main bench at tt through the sign-off: the IP's main job, its figures printed
#   make signoff       signoff run, whole, on each configuration in signoff/ (all at once)
#   make noise-match   the feedback-ratio sweep by .noise at tt (table for doc/design-notes.md)
#   make gneg          the core's conductance against drive amplitude, differential and common mode, at tt
#                      (full sweep; the sign-off's gneg bench runs the 10 mV drives only)
#   make drain-cap     the tank drain capacitance listed by device at tt (R3)
#   make varactor-cv   a varactor section's C-V with its body on vx and on vss, tt
#   make pending       the list of what is not met or not built yet
#   make layout        the core drawn in Magic (layout/core.tcl): build/layout/wt_core.mag and .gds
#   make extract       the drawn core extracted (signoff extract), its fingers merged and the metal 4 to
#                      metal 3 capacitance that Magic counts through each MIM's top plate removed
#                      (layout/merge.tcl, M2), the varactors' drain-on-source junctions counted once (N2), and
#                      the isolated p-wells' junctions to their deep n-well added from build/layout/pwell.txt
#                      (Cpw_<vx> <vx> vdd: Magic extracts none): build/merged/wt_core.spice, the netlist both
#                      configurations simulate; merge.tcl prints what it removed per net pair and in total,
#                      each drain-on-source device and each p-well capacitor
#   make tune-magic    the tune bench at tt on Magic's capacitances as they stand (layout/merge.tcl -magic:
#                      fingers merged, no MIM plate correction; build/merged_magic/wt_core.spice), through
#                      signoff sim on a copy of signoff/wing_tune.toml that names that netlist
#                      (build/merged_magic/wing_tune_magic.toml); run folder build/tune_magic/, log
#                      build/tune_magic.log; prints f_min_ghz, f_max_ghz, the ranges and the overlap
#                      (about 10 minutes; not in CI)
#   make mim-fit       the MIM plate correction of layout/merge.tcl derived again (layout/mimfit.tcl): one
#                      cap_mim_m3_1 unit alone at 7 sizes, extracted in Magic with the kit's tech and with
#                      capm shielding metal 4 from metal 3; prints the fit and checks merge.tcl's constants
#                      (build/mimfit/; seconds; not in CI)
#   make picture       doc/wt_core_layout.png from the drawn core's GDS (KLayout's Python; not in CI)
#   make vtstep        the vtune step bench (0.1 V through the loop filter's 2 kOhm, frequency to 10 us):
#                      the slow tail's size and time constant, at tt and ff_cold (both corners at once,
#                      about 40 minutes; not in CI)
#   make stress        device stress with vtune at 1.55 V (its absolute maximum), both bands, at ff_cold
#                      and ff_hot (both at once, about 1 minute; not in CI): vtune's absolute maximum
#   make settle        the main bench's drive run on to 6 us (benches/settle.spice) at tt and ss_cold, both at
#                      once (about 15 minutes): the time after en to come within 1 MHz of the final
#                      frequency, the step at the one-shot's end, the drifts (meas/settle.tcl; not in CI)
#   make late          M3's reference (benches/late.spice): band 1, vtune 0.4 V at tt, started settled as the
#                      benches start, and 12.5 us later from the taps' DC levels; meas/late.tcl prints both
#                      and their difference (at reltol 1e-5, about 65 minutes; not in CI)
#   make crossings     each block's shortest bench (bias, gneg, gneg14, out, tune, main) once at the
#                      specification's range crossings, three runs at a time (about 45 minutes; not in CI)
# vtstep, settle, late and crossings run through `signoff sim` on benches/standalone.toml (outside signoff/, so that
# make signoff does not run them; with the drawn core, as the sign-off: they depend on make extract),
# each run in its own folder: build/vtstep/CORNER/ and
# build/settle/CORNER/, build/crossings/BENCH.CORNER/ (spec/BENCH/CORNER/ inside), with its log beside it.
# Standalone runs (noise-match, gneg) use the kit's combined models at tt, 1.8 V, 27 C, in build/NAME/.

SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT is not set: the kit's folder, holding sky130A)
endif
NGSPICE ?= ngspice
LEAVES := ip/wt_core.spice ip/wt_bias.spice ip/wt_buf.spice ip/wt_ind.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: late test sim signoff noise-match gneg drain-cap varactor-cv pending layout extract tune-magic mim-fit picture vtstep settle crossings stress

test:
	tclsh tests/all.tcl

sim: build/merged/wt_core.spice
	signoff sim signoff/wing_tune.toml main --corner tt

# every configuration at once (each run's own folder build/signoff/NAME/, its output in
# build/signoff_NAME.log, printed when all have ended); fails when any of them fails
signoff:
	@test -n "$(CONFIGS)" || { echo "make signoff: no configuration in signoff/"; exit 1; }
	@mkdir -p build; pids=; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	   echo "== signoff run $$c (started; output in build/signoff_$$n.log)"; \
	   signoff run $$c > build/signoff_$$n.log 2>&1 & pids="$$pids $$!"; done; \
	 rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	 for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; cat build/signoff_$$n.log; done; \
	 exit $$rc

pending:
	@cat signoff/pending

# build/NAME/run.sp: models, supply and temperature, the leaf cells, then the bench with $ROOT set
build/%/run.sp: benches/%.spice $(LEAVES) ip/wing_tune.spice benches/fixture.spice benches/divider_load.spice
	@mkdir -p $(@D)
	@{ echo "* $* at tt, 1.8 V, 27 C (standalone, written by make)"; \
	   echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"; \
	   echo ".temp 27"; echo ".param vdd=1.8"; \
	   for f in $(LEAVES); do echo ".include $(CURDIR)/$$f"; done; \
	   tail -n +2 $< | sed 's#\$$ROOT#$(CURDIR)#g'; } > $@

# The noise-match sweep on the drawn core's extraction: a copy of the merged netlist whose gain
# devices (the two lines with w=1000 nf=200) take their width and length from m1w and m1l, areas and
# perimeters scaled with the width, whose 8 C1 units (the MIMs between dp, sp and dn, sn) take their
# side from c1u, and whose C2 MIM between sp and sn, if drawn, takes its side from c2w (fails unless
# exactly those lines change); the bench in two parts at once (psel 0, 1), one thread each.
NM := build/noise_match
$(NM)/wt_core_m1w.spice: build/merged/wt_core.spice
	@mkdir -p $(@D)
	sed -E '/^XM[0-9]+ .* w=1000 l=[0-9.]+ nf=200 /{s/ w=1000 l=[0-9.]+ / w={m1w} l={m1l} /; s/ ad=([0-9.]+)/ ad={\1*m1w\/1000}/; s/ as=([0-9.]+)/ as={\1*m1w\/1000}/; s/ pd=([0-9.]+)/ pd={\1*(m1w\/200+0.29)\/5.29}/; s/ ps=([0-9.]+)/ ps={\1*(m1w\/200+0.29)\/5.29}/}' $< > $@
	sed -i -E 's/^(X[0-9]+ (dp sp|dn sn|sp dp|sn dn) sky130_fd_pr__cap_mim_m3_1) l=[0-9.]+ w=[0-9.]+$$/\1 l={c1u} w={c1u}/; s/^(X[0-9]+ (sp sn|sn sp) sky130_fd_pr__cap_mim_m3_1) l=[0-9.]+ w=[0-9.]+$$/\1 l={c2w} w={c2w}/' $@
	@test "$$(grep -c 'w={m1w} l={m1l} nf=200 ad={' $@)" = 2 || { echo "noise-match: M1, M2 not found in $<"; rm -f $@; exit 1; }
	@test "$$(grep -c 'l={c1u} w={c1u}$$' $@)" = 8 || { echo "noise-match: the 8 C1 units not found in $<"; rm -f $@; exit 1; }
	@test "$$(grep -c 'l={c2w} w={c2w}$$' $@)" -le 1 || { echo "noise-match: more than one C2 MIM in $<"; rm -f $@; exit 1; }
	@if grep -q 'l={c2w} w={c2w}$$' $@; then echo "c2" > $(NM)/c2_drawn; else echo "none" > $(NM)/c2_drawn; fi
$(NM)/p%.sp: benches/noise_match.spice $(NM)/wt_core_m1w.spice ip/wt_bias.spice ip/wt_buf.spice ip/wt_ind.spice ip/wing_tune.spice benches/fixture.spice benches/divider_load.spice
	@mkdir -p $(@D)
	@{ echo "* noise_match part $* at tt, 1.8 V, 27 C, on the extracted core (standalone, written by make)"; \
	   echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"; \
	   echo ".temp 27"; echo ".param vdd=1.8"; \
	   echo ".include $(CURDIR)/$(NM)/wt_core_m1w.spice"; \
	   for f in ip/wt_bias.spice ip/wt_buf.spice ip/wt_ind.spice; do echo ".include $(CURDIR)/$$f"; done; \
	   tail -n +2 $< | sed 's#\$$ROOT#$(CURDIR)#g; s#^\.param m1w=1000 m1l=0.75 c1u=15.6 c2w=0.1 psel=0$$#.param m1w=1000 m1l=0.75 c1u=15.6 c2w=0.1 psel=$*#'; } > $@
	@if [ "$$(cat $(NM)/c2_drawn)" = c2 ]; then sed -i 's#^xc2 xdut.sp xdut.sn #* xc2 (the drawn C2 takes c2w) xdut.sp xdut.sn #' $@; \
	   test "$$(grep -c '^xc2 ' $@)" = 0 || { echo "noise-match: bench xc2 not removed"; exit 1; }; fi
	@grep -q '^\.param .* psel=$*$$' $@ || { echo "noise-match: psel not set in $@"; exit 1; }
noise-match: $(NM)/p0.sp $(NM)/p1.sp
	rm -f $(NM)/nm_*
	cd $(NM) && { $(NGSPICE) -b p0.sp > p0.log 2>&1 & a=$$!; $(NGSPICE) -b p1.sp > p1.log 2>&1 & b=$$!; \
	  rc=0; wait $$a || rc=1; wait $$b || rc=1; [ $$rc = 0 ] || { tail -20 p0.log p1.log; exit 1; }; }
	tclsh meas/noise_match.tcl $(NM)

# the full drive sweep (gfull = 1); the sign-off runs the bench with 10 mV drives only
gneg: build/gneg/run.sp
	rm -f build/gneg/gneg_*.dat build/gneg/gneg.par
	sed 's/^\.param gfull=0$$/.param gfull=1/' build/gneg/run.sp > build/gneg/full.sp
	grep -q '^\.param gfull=1$$' build/gneg/full.sp
	cd build/gneg && $(NGSPICE) -b full.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	SIGNOFF_DIR=build/gneg tclsh meas/gneg.tcl

varactor-cv: build/varactor_cv/run.sp
	cd build/varactor_cv && $(NGSPICE) -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	@n=$$(grep -c -E '^varactor_cv: -?[0-9.]+ [0-9.]+ [0-9.]+$$' build/varactor_cv/run.log); \
	 test "$$n" = 14 || { echo "varactor-cv: $$n of 14 points measured (build/varactor_cv/run.log)"; exit 1; }; \
	 for k in cmin_body_vx_ff cmin_body_vss_ff cmax_body_vx_ff cmax_body_vss_ff; do \
	   grep -q -E "^$$k = [0-9.]+$$" build/varactor_cv/run.log || { echo "varactor-cv: no $$k"; exit 1; }; done
	@grep -E '^(varactor_cv: |c[a-z_]+_ff = )' build/varactor_cv/run.log

drain-cap: build/drain_cap/run.sp
	cd build/drain_cap && $(NGSPICE) -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	@grep -E '_pf = ' build/drain_cap/run.log

# The core's layout: Magic in batch from build/layout (its generated subcells land there too);
# prints the dp/dn strap resistance (S1) and the area.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/wt_core.mag
build/layout/wt_core.mag: layout/core.tcl layout/run.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/run.tcl </dev/null > magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/wt_core.gds || { echo "layout: no GDS written"; exit 1; }
	@test -s build/layout/pwell.txt || { echo "layout: no pwell.txt written"; exit 1; }
	@grep -E '^(STRAP|AREA)' build/layout/magic.log

# The drawn core extracted by the sign-off's own extraction (capacitance only, the schematic's net
# names), then its parallel fingers merged into one MOS per device (S4). `signoff extract` reads a
# copy of signoff/core.toml without its `extracted` key, which names the file made here. Not part
# of `make layout`: a layout that does not match its schematic must still be drawn (the planted
# layout fault), and the extraction refuses it.
extract: build/merged/wt_core.spice
build/merged/wt_core.spice: build/layout/wt_core.mag ip/wt_core.spice signoff/core.toml layout/merge.tcl
	@mkdir -p build/merged
	grep -v '^extracted = ' signoff/core.toml > build/merged/core_magic.toml
	signoff extract build/merged/core_magic.toml wt_core > build/merged/extract.log 2>&1 || { tail -20 build/merged/extract.log; exit 1; }
	rm -f $@
	tclsh layout/merge.tcl -pwell build/layout/pwell.txt build/extracted/wt_core.spice $@ > build/merged/merge.log 2>&1 || { cat build/merged/merge.log; exit 1; }
	@cat build/merged/merge.log

# The same extraction with Magic's capacitances as they stand (no MIM plate correction), and the tune
# bench at tt on it: the frequency plan held on both counts (M2).
build/merged_magic/wt_core.spice: build/merged/wt_core.spice layout/merge.tcl
	@mkdir -p build/merged_magic; rm -f $@
	tclsh layout/merge.tcl -magic -pwell build/layout/pwell.txt build/extracted/wt_core.spice $@
build/merged_magic/wing_tune_magic.toml: signoff/wing_tune.toml
	@mkdir -p build/merged_magic
	sed 's#^extracted = "build/merged/wt_core.spice"$$#extracted = "build/merged_magic/wt_core.spice"#' $< > $@
	@test "$$(grep -c '^extracted = "build/merged_magic/wt_core.spice"$$' $@)" = 1 \
	  || { echo "tune-magic: signoff/wing_tune.toml has no single extracted = \"build/merged/wt_core.spice\" line"; exit 1; }
tune-magic: build/merged_magic/wt_core.spice build/merged_magic/wing_tune_magic.toml
	rm -rf build/tune_magic
	signoff sim build/merged_magic/wing_tune_magic.toml tune --corner tt --samples 0 --out build/tune_magic \
	  > build/tune_magic.log 2>&1 || { tail -20 build/tune_magic.log; exit 1; }
	@echo "== tune at tt on Magic's capacitances as they stand (build/merged_magic/wt_core.spice)"
	@f=build/tune_magic/spec/tune/tt; for k in f_min_ghz f_max_ghz b0_range_mhz b1_range_mhz overlap_mhz; do \
	   v=$$(cat $$f/run.log $$f/post.log 2>/dev/null | grep -E "^$$k = [^ ]+$$" | tail -1); \
	   test -n "$$v" || { echo "tune-magic: no $$k in $$f/run.log or post.log"; exit 1; }; echo "$$v"; done

mim-fit: layout/mimfit.tcl layout/merge.tcl
	tclsh layout/mimfit.tcl build/mimfit

# The drawn core's picture for the docs, from its GDS by KLayout's Python module ($PYTHON_EXE).
PYTHON_EXE ?= python3
picture: build/layout/wt_core.mag layout/picture.py
	$(PYTHON_EXE) layout/picture.py build/layout/wt_core.gds doc/wt_core_layout.png
STANDALONE := benches/standalone.toml
VTSTEP_CORNERS := tt ff_cold
SETTLE_CORNERS := tt ss_cold
CROSS_CORNERS := x_ss_cold_hv x_ff_hot_lv x_ss_rclow x_ff_rchigh
CROSS_BENCHES := bias gneg gneg14 out tune main
CROSS_JOBS ?= 3

# each corner in its own signoff sim (own --out folder), at once; fails when any of them fails
vtstep: build/merged/wt_core.spice
	@mkdir -p build/vtstep; pids=; for c in $(VTSTEP_CORNERS); do \
	   signoff sim $(STANDALONE) vtstep --corner $$c --samples 0 --out build/vtstep/$$c > build/vtstep/$$c.log 2>&1 & \
	   pids="$$pids $$!"; done; \
	 rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	 for c in $(VTSTEP_CORNERS); do echo "== vtstep $$c (build/vtstep/$$c.log)"; cat build/vtstep/$$c.log; done; \
	 exit $$rc

late: build/merged/wt_core.spice
	@mkdir -p build/late
	signoff sim $(STANDALONE) late --corner tt --samples 0 --out build/late/tt > build/late/tt.log 2>&1 \
	  || { tail -20 build/late/tt.log; exit 1; }
	@grep -E '^[A-Za-z0-9_]+ = [^ ]+$$' build/late/tt/spec/late/tt/post.log

# device stress with vtune at 1.55 V (benches/stress.spice), ff_cold and ff_hot at once, each in
# build/stress/CORNER/ with its log beside it; fails when either run fails
STRESS_CORNERS := ff_cold ff_hot
stress: build/merged/wt_core.spice
	@mkdir -p build/stress; pids=; for c in $(STRESS_CORNERS); do \
	   signoff sim $(STANDALONE) stress --corner $$c --samples 0 --out build/stress/$$c > build/stress/$$c.log 2>&1 & \
	   pids="$$pids $$!"; done; \
	 rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	 for c in $(STRESS_CORNERS); do echo "== stress $$c (build/stress/$$c.log)"; \
	   cat build/stress/$$c/spec/stress/$$c/post.log 2>/dev/null | grep -E '^[A-Za-z0-9_]+ = [^ ]+$$'; \
	   grep -h -E 'rror|FAIL' build/stress/$$c.log; done; \
	 exit $$rc

# each corner in its own signoff sim (own --out folder), at once; the block list of each run is in
# its log (meas/settle.tcl's stderr); fails when any of them fails
settle: build/merged/wt_core.spice
	@mkdir -p build/settle; pids=; for c in $(SETTLE_CORNERS); do \
	   signoff sim $(STANDALONE) settle --corner $$c --samples 0 --out build/settle/$$c > build/settle/$$c.log 2>&1 & \
	   pids="$$pids $$!"; done; \
	 rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	 for c in $(SETTLE_CORNERS); do echo "== settle $$c (build/settle/$$c.log)"; \
	   grep -E '^[A-Za-z0-9_]+ = [^ ]+$$' build/settle/$$c/spec/settle/$$c/post.log 2>/dev/null || tail -5 build/settle/$$c.log; done; \
	 exit $$rc

# every bench at every crossing, three runs at a time; each run's log in build/crossings/BENCH.CORNER.log;
# all run, then the target fails if any of them failed (listed in build/crossings/failed)
crossings: build/merged/wt_core.spice
	@mkdir -p build/crossings; rm -f build/crossings/failed; touch build/crossings/failed; \
	 for c in $(CROSS_CORNERS); do for b in $(CROSS_BENCHES); do echo "$$b $$c"; done; done | \
	 xargs -P $(CROSS_JOBS) -L 1 sh -c 'signoff sim $(STANDALONE) $$0 --corner $$1 --samples 0 --out build/crossings/$$0.$$1 \
	   > build/crossings/$$0.$$1.log 2>&1 || echo "$$0 $$1" >> build/crossings/failed'; \
	 for c in $(CROSS_CORNERS); do for b in $(CROSS_BENCHES); do \
	   echo "== $$b at $$c"; grep -h -E 'rror|FAIL|not measured' build/crossings/$$b.$$c.log; \
	   cat build/crossings/$$b.$$c/spec/$$b/$$c/run.log build/crossings/$$b.$$c/spec/$$b/$$c/post.log 2>/dev/null | \
	   grep -E '^[A-Za-z0-9_]+ = [^ ]+$$' | tr '\n' ' '; echo; done; done; \
	 if [ -s build/crossings/failed ]; then echo "failed runs:"; cat build/crossings/failed; exit 1; fi

# The real-number model (model/wing_tune.sv) and its testbench through Verilator's lint, -Wall, no
# warning accepted (meas/model_sim.tcl; the model's one waiver is in its source with its reason).
.PHONY: model-lint
model-lint:
	tclsh meas/model_sim.tcl lint
# The datasheet's generators (doc/gen/): make plots writes doc/plots/*.png from a sign-off run
# folder (SHEET_RUN; SHEET_LABEL names the run in each plot), make table prints the electrical-
# characteristics table (Markdown) from its spec/values.csv (SHEET_SOURCE: the netlists the figures
# come from; SHEET_COMMIT: the commit the run was made from). plots installs Debian's gnuplot-nox
# when gnuplot is missing (as root). make pushing runs the tune bench at tt with vdd 1.7 and 1.9 V,
# both at once, each in its own folder build/pushing/vddV/ (log beside it), with the drawn core as
# the sign-off simulates it, then prints (f(1.9) - f(1.7)) / 0.2 V at vtune 0.4, 0.9, 1.4 V.
SHEET_RUN ?= build/signoff/wing_tune
SHEET_LABEL ?= $(SHEET_RUN)
SHEET_SOURCE ?= extracted wt_core, schematic wt_bias, wt_buf, wt_ind
SHEET_COMMIT ?=
PUSH_VDD := 1.7 1.9

.PHONY: plots table pushing

plots:
	@command -v gnuplot >/dev/null || { apt-get update && apt-get install -y gnuplot-nox; }
	tclsh doc/gen/plots.tcl --run $(SHEET_RUN) --out doc/plots --work build/plots --label "$(SHEET_LABEL)"

table:
	@tclsh doc/gen/table.tcl --run $(SHEET_RUN) --source "$(SHEET_SOURCE)" --commit "$(SHEET_COMMIT)"

pushing: build/merged/wt_core.spice
	@mkdir -p build/pushing; pids=; for v in $(PUSH_VDD); do \
	   signoff sim signoff/wing_tune.toml tune --corner tt --at vdd=$$v --samples 0 --out build/pushing/vdd$$v \
	     > build/pushing/vdd$$v.log 2>&1 & pids="$$pids $$!"; done; \
	 rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	 for v in $(PUSH_VDD); do echo "== tune at tt, vdd $$v V (build/pushing/vdd$$v.log)"; cat build/pushing/vdd$$v.log; done; \
	 test $$rc = 0 || exit 1; \
	 tclsh doc/gen/pushing.tcl $(addprefix build/pushing/vdd,$(PUSH_VDD))
