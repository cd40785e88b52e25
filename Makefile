# Ocadet: testbenches, sign-off and the recorded sweeps

PYTHON ?= python3
LOCK ?= ../shared/lock
CONFIGS := $(wildcard signoff/*.toml)
SIM := signoff sim signoff/ocadet.toml
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: setup cells layout layout-picture rules burst model-plots bandwidth offset-groups stack test signoff lock sigma crossings steady flow datasheet-plots

# Python packages that the measurements, tests and plots import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# generated netlists, written again from their generators
cells:
	$(PYTHON) cells/ladder.py > /dev/null

# the rectifier core's GDS, drawn again from its script every time
layout:
	$(KLAYOUT) -r layout/rectifier.py

# the layout picture in doc/, from the GDS that make layout wrote
layout-picture: layout
	$(KLAYOUT) -r layout/picture.py

# the project's own LU.b and wide-metal checks on the drawn core; any violation fails
rules: layout
	mkdir -p build
	$(PYTHON) -m ocadet.rules build/gds/rectifier.gds rectifier | tee build/rules.txt
	grep -qx 'lu_b_violations = 0' build/rules.txt
	grep -qx 'wide_metal_violations = 0' build/rules.txt

# main job: the 50 MHz burst at typical, with its plot
burst: setup cells layout
	$(SIM) burst --corner tt
	$(PYTHON) -m ocadet.plot burst build/signoff/ocadet.sim.burst/spec/burst/tt/burst.dat doc/burst.png

# the datasheet's DC-transfer and wake-up plots, from the dc and wake benches at typical; the dc
# bench's rest-level points miss their row, so the plot, which fails on a missing waveform, decides
datasheet-plots: setup cells layout
	-$(SIM) dc --corner tt --out build/sheet_dc
	-$(SIM) wake --corner tt --out build/sheet_wake
	$(PYTHON) -m ocadet.plot dc_transfer build/sheet_dc/spec/dc/tt/dc.dat doc/dc_transfer.png
	$(PYTHON) -m ocadet.plot wakeup build/sheet_wake/spec/wake/tt/wake.dat doc/wakeup.png

# the model at typical, with its transfer and code plots; they also mark the transistor runs
# at typical of the rect bench over these amplitudes at 50 and 100 MHz, and of the hyst bench
TRANSFER_AMPLITUDES := 0.02,0.025,0.03,0.04,0.05,0.075,0.1,0.15,0.2
model-plots: setup cells layout
	$(SIM) model --corner tt --out build/modelsim
	-$(SIM) rect --corner tt --at apk=$(TRANSFER_AMPLITUDES) --at fin=50e6,100e6 -j 4 --out build/modelsim_rect
	$(PYTHON) -m ocadet.plot transfer build/modelsim/spec/model/tt/model.json doc/transfer.png build/modelsim_rect/spec/rect/tt*
	-$(SIM) hyst --corner tt --at code=0,1,2,3,4,5,6,7 -j 4 --out build/modelsim_hyst
	$(PYTHON) -m ocadet.plot codes build/modelsim/spec/model/tt/model.json doc/codes.png build/modelsim_hyst/spec/hyst/tt_code_?.?

# Sweeps miss rows at some of their points, so signoff sim's exit status is not their verdict;
# each plot measures every run folder's waveform again and fails on a folder that has none.
# the rect bench at 20, 50 and 100 mV from 5 to 100 MHz at typical on the extracted core, with
# the mean against frequency in doc/bandwidth.png and the handover ratio r fitted at each amplitude
BANDWIDTH_FREQUENCIES := 5e6,10e6,20e6,30e6,50e6,70e6,100e6
bandwidth: setup cells layout
	-$(SIM) rect --corner tt --at apk=0.02,0.05,0.1 --at fin=$(BANDWIDTH_FREQUENCIES) -j 4 --out build/bandwidth
	$(PYTHON) -m ocadet.plot bandwidth doc/bandwidth.png build/bandwidth/spec/rect/tt* | tee build/bandwidth/fit.txt

# the test command: measurement tests, then every configuration whole
test: setup cells layout
	$(PYTHON) -m pytest -q tests
	$(MAKE) rules
	$(MAKE) signoff

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

# losctl through the stock OpenROAD flow to a routed layout, in build/flow/
LOSCTL_RTL ?= rtl/losctl.sv
flow:
	LOSCTL_RTL=$(LOSCTL_RTL) $(PYTHON) flow/run.py

# copy the locked limits unchanged
lock:
	rsync -rl --exclude pending $(LOCK)/ .
	signoff lock

# each block's shortest benches once at the crossings that the CI corners leave out (recorded
# in doc/verification.rst, outside CI)
CROSSINGS := ss_hot,ff_hot_low,ff_cold_high,ss_low_rc,ff_high_rc
crossings: setup cells layout
	-signoff sim crossings/ocadet.toml rect --at fin=50e6 --at apk=0.02,0.1 --corner $(CROSSINGS) -j 4 --out build/crossings/rect
	-signoff sim crossings/ocadet.toml pm --at vdpk=0,0.02,0.1 --corner $(CROSSINGS) -j 4 --out build/crossings/pm
	-signoff sim crossings/ocadet.toml dc burst wake powerup ipd --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings/blocks

# the steady assert and deassert at codes 0, 4 and 7 at the CI corners, by a ramp and two staircases
# each, whose runs would take CI past its CPU budget
steady: setup cells layout
	-signoff sim steady/ocadet.toml steady --corner tt,ss_cold,ff_hot --at code=0,4,7 -j 4 --out build/steady

# one conveyor's offset with mismatch on one device group at a time, 20 fixed-seed samples a group
offset-groups: setup cells
	$(PYTHON) -m ocadet.offset_groups 2 | tee build/offset_groups.txt

# drain headroom of the conveyor's cascode bias stack over the input range at every corner,
# on the schematic, whose device names the bench reads (recorded in doc/verification.rst)
stack: setup cells
	$(SIM) stack --corner tt,ss_cold,ff_hot --schematic -j 3 --out build/stack

# random offsets at typical, 20 fixed-seed samples each (recorded in the error budget)
sigma:
	$(SIM) offset_rect --corner tt --samples 20
	$(SIM) offset_cmp --corner tt --samples 20
