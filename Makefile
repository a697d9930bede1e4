# LINTU: build, benches and tests. signoff is the sign-off command (installed on the machine).

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/lintu.toml
CORNERS := tt,ss_hot,ss_cold,ff_cold
TWOTONE_FIGURES := iip3_low_dbm iip3_high_dbm iip2_diff_dbm iip2_sum_dbm iip3_dbm iip2_dbm fund_slope im3_low_slope im3_high_slope im2_diff_slope im2_sum_slope
PTEST_FIGURES := out_nofb_pp out_fb_pp out_fb2_pp out_lg_pp window_off_mv window_nofb_mv window_fb_mv window_fb2_mv window_lg_mv result_word bit_errors

include mk/seq.mk

# drawn cells: layout/CELL.tcl, run by Magic with the kit's device generators, writes build/layout/CELL.gds
LAYOUT_CELLS := lintu_cg lintu_opl lintu_buf
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all layout layout-png two-tone setup bench test signoff kick ptest ptest-nofb ptest-overfed ptest-mc crossings plots psrr clean

all: seq layout

setup:
	bash .ci/setup

# a PNG of each drawn cell for the datasheet (doc/layout_CELL.png), with the kit's KLayout colours
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout-png: layout
	for cell in $(LAYOUT_CELLS); do $(LAYOUT_PYTHON) tools/layout_png.py build/layout/$$cell.gds doc/layout_$$cell.png 800 || exit 1; done

# every drawn cell from its script, each in a fresh folder (Magic would reload a saved .mag)
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/paint.tcl
	@test -f "$(MAGICRC)" || { echo "layout: no sky130A.magicrc under PDK_ROOT='$(PDK_ROOT)'" >&2; exit 1; }
	rm -rf build/layout/$*.run $@ && mkdir -p build/layout/$*.run
	cd build/layout/$*.run && echo 'set gds_out ../$*.gds; source ../../../layout/paint.tcl; source ../../../layout/$*.tcl; quit -noprompt' \
	  | magic -dnull -noconsole -rcfile $(MAGICRC) > ../$*.log 2>&1
	@if grep -q "^Error\|invalid command\|can't read\|wrong # args" build/layout/$*.log; then \
	  echo "layout: Magic reported an error for $* (build/layout/$*.log)" >&2; grep "^Error\|invalid command\|can't read\|wrong # args" build/layout/$*.log >&2; rm -f $@; exit 1; fi
	@test -s $@ || { echo "layout: $* wrote no GDS (build/layout/$*.log)" >&2; exit 1; }

# main job: the amplifier's benches at typical
bench: seq layout
	$(SIGNOFF) sim $(CONFIG) ac noise zin loop settle idd headroom --corner tt --samples 0 --out build/bench

# the project's own tests, then the whole sign-off run and the open items
test: seq layout
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)
	for cell in $(LAYOUT_CELLS); do $(SIGNOFF) run signoff/$$cell.toml || exit 1; done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

signoff: seq layout
	$(SIGNOFF) run $(CONFIG)

# start-up with OUTD kicked to each rail, every corner (results in doc/kick.md)
kick: seq layout
	$(SIGNOFF) sim $(CONFIG) kick_high kick_low --corner $(CORNERS) --samples 0 --out build/kick | tee build/kick.log
	$(PYTHON) tools/record.py kick build/kick.log doc/kick.md stack_ratio recover_ns

clean:
	rm -rf build

# self-test of a die whose feedback transistor gets no signal (CF's via missing): expected word 5'b00010
# (doc/ptest-nofb.md)
ptest-nofb: seq layout
	rm -rf build/nofb && mkdir -p build/nofb
	tar -c --exclude=./build --exclude=./.git . | tar -x -C build/nofb
	patch -d build/nofb -p1 < tests/faults/cf_via_missing.patch
	cd build/nofb && $(MAKE) -s seq layout && $(SIGNOFF) sim $(CONFIG) ptest --corner tt --out build/sim | tee ../ptest-nofb.log
	$(PYTHON) tools/record.py ptest-nofb build/ptest-nofb.log doc/ptest-nofb.md $(PTEST_FIGURES)

# the self-test's comparison windows at every corner (doc/ptest.md)
ptest: seq layout
	$(SIGNOFF) sim $(CONFIG) ptest --corner $(CORNERS) --out build/ptest | tee build/ptest.log
	$(PYTHON) tools/record.py ptest build/ptest.log doc/ptest.md $(PTEST_FIGURES)

# crossings outside the sign-off corners, each block's shortest bench once (doc/crossings.md):
# fast and hot at low supply, slow transistors with high passives at 85 C, fast transistors with
# low passives at ff_cold's supply and temperature, typical and fast at 85 C with 1.98 V (with the
# model's IIP3), the skewed corners sf and fs, and the long benches with the board choke's series
# resistance at 0.2 ohm; and the low-gain mode's short benches over the datasheet's supply and
# temperature at the slow, fast and skewed corners, with its IIP3 hot at high supply. Corners that
# the locked file does not have live in a configuration under build/.
CROSS_BENCHES := ac noise loop settle swing headroom offset ptest
CROSS_CONFIG := build/cross/crossings.toml
CROSS_FIGURES := gain_min_db s11_max_db nf_max_db pm_deg settle_ns compression_db margin_mv vos_mv result_word bit_errors iip3_dbm gain_error_db step_db
crossings: seq layout
	rm -rf build/cross && mkdir -p build/cross
	printf '%s\n' 'include = "signoff/lintu.toml"' '' \
	  '[[corner]]' 'name = "ff_passives_low"' 'process = "ff"' 'vdd = 1.98' 'temp = -40' 'res = "low"' 'cap = "low"' '' \
	  '[[corner]]' 'name = "sf"' 'process = "sf"' 'vdd = 1.8' 'temp = 27' '' \
	  '[[corner]]' 'name = "fs"' 'process = "fs"' 'vdd = 1.8' 'temp = 27' > $(CROSS_CONFIG)
	$(SIGNOFF) sim $(CROSS_CONFIG) $(CROSS_BENCHES) --corner ff_cold --at temp=85 --at vdd=1.62 --samples 0 --out build/cross/ff-hot-low | tee build/crossings.log
	$(SIGNOFF) sim $(CROSS_CONFIG) $(CROSS_BENCHES) --corner ss_cold --at temp=85 --samples 0 --out build/cross/ss-hot | tee -a build/crossings.log
	$(SIGNOFF) sim $(CROSS_CONFIG) $(CROSS_BENCHES) --corner ff_passives_low --samples 0 --out build/cross/ff-low | tee -a build/crossings.log
	$(SIGNOFF) sim $(CROSS_CONFIG) $(CROSS_BENCHES) model --corner tt,ff_cold --at temp=85 --at vdd=1.98 --samples 0 --out build/cross/hot-high | tee -a build/crossings.log
	$(SIGNOFF) sim $(CROSS_CONFIG) $(CROSS_BENCHES) --corner sf,fs --samples 0 --out build/cross/skew | tee -a build/crossings.log
	$(SIGNOFF) sim $(CROSS_CONFIG) headroom --corner sf,fs --at temp=-40,85 --at vdd=1.62,1.98 --samples 0 --out build/cross/skew-range | tee -a build/crossings.log
	$(SIGNOFF) sim $(CROSS_CONFIG) settle ptest model --corner $(CORNERS) --at rch=0.2 --samples 0 --out build/cross/choke | tee -a build/crossings.log
	$(SIGNOFF) sim $(CROSS_CONFIG) ac noise loop step mode --corner tt,ss_hot,ss_cold,ff_cold,sf,fs --at temp=-40,85 --at vdd=1.62,1.98 --at lg=1 --samples 0 --out build/cross/low-gain | tee -a build/crossings.log
	$(SIGNOFF) sim $(CROSS_CONFIG) model --corner tt,ff_cold --at temp=85 --at vdd=1.98 --at lg=1 --samples 0 --out build/cross/low-gain-hot-high | tee -a build/crossings.log
	$(PYTHON) tools/record.py crossings build/crossings.log doc/crossings.md $(CROSS_FIGURES)

# self-test of over-fed copies at every corner (doc/ptest-overfed.md), each drawn: MF and its
# degeneration pasted twice (the planted fault mf_doubled), MF alone twice as wide, MF with its
# degeneration three and four times, and CN left open
OVERFED := tests/faults/mf_doubled.patch tests/cases/mf_wide.patch tests/cases/mf_triple.patch tests/cases/mf_quadruple.patch tests/cases/cn_open.patch
ptest-overfed: seq layout
	rm -f build/ptest-overfed.log
	for case in $(OVERFED); do \
	  name=$$(basename $$case .patch); rm -rf build/overfed-$$name && mkdir -p build/overfed-$$name && \
	  tar -c --exclude=./build --exclude=./.git . | tar -x -C build/overfed-$$name && \
	  patch -s -d build/overfed-$$name -p1 < $$case && \
	  (cd build/overfed-$$name && $(MAKE) -s seq layout && $(SIGNOFF) sim $(CONFIG) ptest --corner $(CORNERS) --out build/sim) \
	    | sed "s/^ptest /ptest_$$name /" | tee -a build/ptest-overfed.log || exit 1; \
	done
	$(PYTHON) tools/record.py ptest-overfed build/ptest-overfed.log doc/ptest-overfed.md $(PTEST_FIGURES)

# self-test with 10 mismatch samples at every corner (doc/ptest-mc.md); the extra row lives in a
# configuration under build/, so that CI's sign-off run does not take it
ptest-mc: seq layout
	mkdir -p build/ptest-mc
	printf '%s\n' 'include = "signoff/lintu.toml"' '' '[[spec]]' 'name = "function_mc"' \
	  'figure = "ptest.bit_errors"' 'max = 0' 'corners = ["tt", "ss_hot", "ss_cold", "ff_cold"]' 'samples = 10' \
	  'about = "self-test word with mismatch at every corner"' > build/ptest-mc/lintu_mc.toml
	$(SIGNOFF) sim build/ptest-mc/lintu_mc.toml ptest --corner $(CORNERS) --out build/ptest-mc/out | tee build/ptest-mc.log
	$(PYTHON) tools/record.py ptest-mc build/ptest-mc.log doc/ptest-mc.md $(PTEST_FIGURES)

# supply to OUT, the out-of-band gain peak and the supply noise that NF allows, every corner (doc/psrr.md)
PSRR_FIGURES := vdd_out_1m_db vdd_out_10m_db vdd_out_15m_db vdd_out_100m_db vdd_out_170m_db vdd_out_600m_db \
  vdd_out_900m_db vdd_out_band_max_db vdd_out_band_max_mhz vdd_out_max_db vdd_out_max_mhz oob_peak_db oob_peak_mhz \
  src_oob_peak_db src_oob_peak_mhz vdd_noise_max_nv vdd_noise_max_mhz
psrr: layout
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) psrr --corner $(CORNERS) --samples 0 -j 2 --out build/psrr | tee build/psrr.log
	$(PYTHON) tools/record.py psrr build/psrr.log doc/psrr.md $(PSRR_FIGURES)

# transistor two-tone at tt in both gain modes on the amplifier as signoff/lintu.toml simulates it
# (drawn cells extracted), beside the model's intercepts (doc/twotone.md)
two-tone: seq layout
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) twotone model --corner tt --at lg=0,1 --samples 0 -j 2 --out build/twotone | tee build/twotone.log
	$(PYTHON) tools/record.py two-tone build/twotone.log doc/twotone.md $(TWOTONE_FIGURES)

# datasheet curves at three corners (doc/curves.png)
plots: seq layout
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(SIGNOFF) sim $(CONFIG) curves --corner tt,ss_hot,ff_cold --samples 0 --out build/plots
	$(PYTHON) tools/plot_curves.py build/plots/spec/curves doc/curves.png tt ss_hot ff_cold
