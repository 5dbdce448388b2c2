CONFIG := signoff/vasmod.toml
SIGNOFF_SIM := signoff sim $(CONFIG)
PYTHON_EXE ?= python3

.PHONY: typ corners mc crossings switches layout extract model sndr datasheet test signoff

# whole modulator at the typical corner, DWA cosimulated
typ:
	$(SIGNOFF_SIM) modulator --corner tt

# every bench at every corner of the lock, without mismatch samples
corners:
	$(SIGNOFF_SIM) modulator ota1 ota2 settling quantizer --samples 0

# the yield rows and the first integrator's offset: 30 fixed-seed mismatch samples at ss_hot,
# then the whole modulator on four fixed-seed samples at 1.62 V
mc:
	$(SIGNOFF_SIM) settling quantizer --corner ss_hot --samples 30
	$(SIGNOFF_SIM) modulator --corner ss_hot --samples 4

# each block's shortest bench at the crossings of the ranges that no corner holds, and at ss_cold
crossings:
	signoff sim sweeps/crossings.toml ota1 ota2 settling quantizer --corner ss_cold,ff_hot_low,ss_cold_low_rc,ff_cold_high_rc --samples 0

# on-resistance of the bootstrapped and boosted switches against node voltage
switches:
	$(SIGNOFF_SIM) switches

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# the first-integrator core, drawn to build/layout/integrator1.gds
# LVS takes the drawn cells' schematics without their wire estimates, which the drawing replaces.
DRAWN = integrator1 ota1 bootstrap_switch
layout:
	$(PYTHON_EXE) layout/integrator1.py
	mkdir -p build/layout/lvs
	for cell in $(DRAWN); do sed '/^cwire_/d' cells/$$cell.spice > build/layout/lvs/$$cell.spice; done

# its extracted netlist, capacitance only, to build/extracted/integrator1.spice
extract: layout
	signoff extract signoff/integrator1.toml integrator1

model sndr:
	@echo "make $@: the real-number model is not written yet (signoff/pending lists it)"; exit 1

datasheet:
	@echo "make datasheet: the datasheet generator is not written yet (signoff/pending lists it)"; exit 1
