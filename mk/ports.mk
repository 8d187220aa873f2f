# PORT RULES AND DRIFT
# Records of the power-up order, the input setup time and the drift of the
# threshold after calibration. They take longer than CI allows, so the tables
# are committed in doc/results, and each is written even when a run fails.
# Each target copies the core's layout once, because it can be rebuilt while
# the runs go on.

PORTS_CONFIG := bench/ports.toml
PORTS_RUNS := $(BUILD)/ports
PORTS_JOBS := 3

POWERUP_CORNERS := sf_low_hot,sf_high_hot
SETUP_CORNERS := tt,ss_cold,ff_hot
SETUP_LEADS := 600n,700n,800n,900n,1u,1.1u,1.2u
DRIFT_SAMPLES := 20
ports_comma := ,

# The commit at which a record is written, and the extracted core that its runs used
define PORTS_SOURCE
commit=$$(git rev-parse --short HEAD); \
[ -z "$$(git status --porcelain -- bench spice xschem layout rtl)" ] || commit="$$commit with uncommitted changes"; \
netlist=$$(find $$runs -path '*/netlists/quell_core.spice' | head -n 1); \
digest=$$([ -n "$$netlist" ] && sha256sum "$$netlist" | cut -c1-10 || echo missing); \
echo "The record was written at commit $$commit. Its runs used the extracted quell_core (capacitance only, netlist digest $$digest), with the other blocks from their schematics and the controller in d_cosim, without mismatch unless samples are named."
endef

.PHONY: ports-records powerup-order input-setup drift

ports-records: powerup-order input-setup input-setup-crossings drift

# POWER-UP ORDER
# iref at 0.6 uA is switched on at 2 us and rst_n rises 80 us later. Each such
# run is paired with one in which iref is present from the operating point.
powerup-order: all
	@status=0; runs=$(PORTS_RUNS)/powerup; rm -rf $$runs; mkdir -p $$runs; \
	cp $(BUILD)/layout/quell_core.gds $$runs/quell_core.gds || status=1; \
	signoff sim $(PORTS_CONFIG) powerup --corner $(POWERUP_CORNERS) --samples 0 \
	  -j $(PORTS_JOBS) -D core_layout=$$runs/quell_core.gds --at iref=0.6u --at fstart=400k,1meg \
	  --at irefon=0,2u --at release=82u --out $$runs/sim > $$runs/sim.log 2>&1 || status=1; \
	python3 scripts/port_records.py powerup $$runs/sim $$runs/table.md $(subst $(ports_comma), ,$(POWERUP_CORNERS)) || status=1; \
	{ \
	echo "# Power-up order at iref 0.6 uA"; \
	echo; \
	echo "Written by \`make powerup-order\` (mk/ports.mk) from bench/powerup.sp in bench/ports.toml. $$($(PORTS_SOURCE))"; \
	echo; \
	echo "iref (0.6 uA) is switched on at 2 us and rst_n rises at 82 us, so rst_n stays low for 80 us after iref arrives. Each run is paired with one in which iref is present from the operating point and rst_n rises at the same time. The runs are at sf_low_hot and sf_high_hot, the crossings at which the gate line of Md settled last in doc/results/crossings.md (56.6 and 56.4 us to 0.1 %). After done the input is set to iref - 8 nA for two periods and then to iref + 8 nA for two, with each level judged on its second period."; \
	echo; \
	cat $$runs/table.md 2>/dev/null || echo "No table: see $$runs/sim.log."; \
	} > doc/results/powerup.md; \
	cat doc/results/powerup.md; exit $$status

# INPUT SETUP TIME
# Steps from 0, 0.3 and 2 uA to iref plus or minus 8 nA, after a calibration at
# iref 1 uA and 400 kHz, with the step made a swept lead before start rises.
# input-setup runs at the three corners, input-setup-crossings at every
# crossing of bench/crossings.toml with leads about the stated setup time. Each
# table target writes its record from the runs that are there.
SETUP_CROSSINGS := slow_cold,fast_hot_low_supply,slow_cold_passives_low,fast_hot_passives_high,sf_low_cold,sf_low_hot,sf_high_cold,sf_high_hot,fs_low_cold,fs_low_hot,fs_high_cold,fs_high_hot
SETUP_CROSSINGS_LEADS := 1u,1.1u,1.2u,1.3u
SETUP_STEPS := After done the detector current is held at each starting level for four periods (10 us) and then stepped to its target, with a 2 ns edge, the lead before start rises. Its decision is read 0.1 period before the next start rise. Starting at 0 uA the pin still delivers about 8 nA, because the Norton resistor follows the pin voltage. The setup time of a step is the shortest lead from which it was decided right at every longer lead that was run.

.PHONY: input-setup-table input-setup-crossings input-setup-crossings-table

input-setup input-setup-table: SETUP_CONFIG := $(PORTS_CONFIG)
input-setup input-setup-table: SETUP_AT := $(SETUP_CORNERS)
input-setup input-setup-table: SETUP_LEAD_LIST := $(SETUP_LEADS)
input-setup input-setup-table: SETUP_RUNS := $(PORTS_RUNS)/setup
input-setup input-setup-table: SETUP_RECORD := doc/results/input_setup.md
input-setup input-setup-table: SETUP_TITLE := Input setup time against step size
input-setup input-setup-table: SETUP_SOURCE := Written by \`make input-setup\` (mk/ports.mk) from bench/setup.sp in bench/ports.toml, at iref 1 uA and 400 kHz.

input-setup-crossings input-setup-crossings-table: SETUP_CONFIG := bench/crossings.toml
input-setup-crossings input-setup-crossings-table: SETUP_AT := $(SETUP_CROSSINGS)
input-setup-crossings input-setup-crossings-table: SETUP_LEAD_LIST := $(SETUP_CROSSINGS_LEADS)
input-setup-crossings input-setup-crossings-table: SETUP_RUNS := $(PORTS_RUNS)/setup_crossings
input-setup-crossings input-setup-crossings-table: SETUP_RECORD := doc/results/input_setup_crossings.md
input-setup-crossings input-setup-crossings-table: SETUP_TITLE := Input setup time at the crossings
input-setup-crossings input-setup-crossings-table: SETUP_SOURCE := Written by \`make input-setup-crossings\` (mk/ports.mk) from bench/setup.sp in bench/crossings.toml, at iref 1 uA and 400 kHz.

input-setup input-setup-crossings: all
	@rm -rf $(SETUP_RUNS); mkdir -p $(SETUP_RUNS)
	cp $(BUILD)/layout/quell_core.gds $(SETUP_RUNS)/quell_core.gds
	status=0; signoff sim $(SETUP_CONFIG) setup --corner $(SETUP_AT) --samples 0 -j $(PORTS_JOBS) \
	  -D core_layout=$(SETUP_RUNS)/quell_core.gds --at lead=$(SETUP_LEAD_LIST) \
	  --out $(SETUP_RUNS)/sim > $(SETUP_RUNS)/sim.log 2>&1 || status=1; $(MAKE) $@-table || status=1; exit $$status

input-setup-table input-setup-crossings-table:
	@status=0; runs=$(SETUP_RUNS); \
	python3 scripts/port_records.py setup $$runs/sim $$runs/table.md $(subst $(ports_comma), ,$(SETUP_AT)) || status=1; \
	{ \
	echo "# $(SETUP_TITLE)"; \
	echo; \
	echo "$(SETUP_SOURCE) $$($(PORTS_SOURCE))"; \
	echo; \
	echo "$(SETUP_STEPS)"; \
	echo; \
	cat $$runs/table.md 2>/dev/null || echo "No table: see $$runs/sim.log."; \
	} > $(SETUP_RECORD); \
	cat $(SETUP_RECORD); exit $$status

# DRIFT AFTER CALIBRATION
# Each sample is calibrated at tt, 1.8 V and 27 C. Its run deck is then run
# again with the controller replaced by sources that hold the code, at each
# temperature and supply, which keeps the sample's mismatch draw. drift-held
# reuses the calibrations that drift-calib left in $(PORTS_RUNS)/drift/calib,
# and drift-table writes the record from the runs that are there.
DRIFT_RUNS := $(PORTS_RUNS)/drift

.PHONY: drift-calib drift-held drift-table

drift:
	$(MAKE) drift-calib
	$(MAKE) drift-held

drift-calib: all
	@rm -rf $(DRIFT_RUNS); mkdir -p $(DRIFT_RUNS)
	cp $(BUILD)/layout/quell_core.gds $(DRIFT_RUNS)/quell_core.gds
	signoff sim $(PORTS_CONFIG) drift_calib --corner tt --samples $(DRIFT_SAMPLES) -j $(PORTS_JOBS) \
	  -D core_layout=$(DRIFT_RUNS)/quell_core.gds --out $(DRIFT_RUNS)/calib > $(DRIFT_RUNS)/calib.log 2>&1 \
	  || { tail -n 20 $(DRIFT_RUNS)/calib.log; exit 1; }

# done is held high from the start, so the measures of done_at and cal_periods
# fail in every held run; the thresholds do not use them.
drift-held: all
	@rm -rf $(DRIFT_RUNS)/held; mkdir -p $(DRIFT_RUNS)/held
	python3 scripts/drift.py decks $(DRIFT_RUNS)/calib/spec/drift_calib $(DRIFT_RUNS)/calib/spice/.spiceinit \
	  $(DRIFT_RUNS)/held > $(DRIFT_RUNS)/decks
	status=0; xargs -P $(PORTS_JOBS) -I FOLDER sh -c 'cd FOLDER && ngspice -b run.sp > run.log 2>&1' \
	  < $(DRIFT_RUNS)/decks || status=1; $(MAKE) drift-table || status=1; exit $$status

drift-table:
	@status=0; runs=$(DRIFT_RUNS); \
	python3 scripts/drift.py table $$runs/calib/spec/drift_calib $$runs/held $$runs/table.md || status=1; \
	{ \
	echo "# Drift of the threshold after calibration"; \
	echo; \
	echo "Written by \`make drift\` (mk/ports.mk), which runs \`make drift-calib\`, \`make drift-held\` and \`make drift-table\`, from bench/calib.sp in bench/ports.toml and scripts/drift.py. $$($(PORTS_SOURCE))"; \
	echo; \
	echo "Each of $(DRIFT_SAMPLES) mismatch samples at tt (the default seed, as offset_trim) is calibrated at 1.8 V and 27 C. Its run deck is then run again by ngspice with signoff's start-up file, with the controller replaced by sources that hold the code, the half-LSB cell on and cal low, once at each other temperature or supply. The bench's trimmed bisection gives the threshold less iref in each run. The changes are taken against the calibration run's own trimmed threshold, and the lines are least-squares fits of the change against the code. The code is signed as it moves the threshold (sign 0 is positive) and includes the half-LSB cell. The checks at the end hold the code at 27 C and 1.8 V at three samples, and code +0 without the half cell at one, to show that the held decks keep the sample's mismatch draw."; \
	echo; \
	cat $$runs/table.md 2>/dev/null || echo "No table: see $$runs/calib.log and the run logs under $$runs/held."; \
	} > doc/results/drift.md; \
	cat doc/results/drift.md; exit $$status
