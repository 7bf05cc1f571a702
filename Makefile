# ---------------------------------------------------------------------------
# Makefile                 Illum netlists, decks, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

NETLISTS := netlists/illum_column.spice netlists/illum_rf16x16.spice netlists/illum_write_row.spice
DECKS    := benches/macro.sp benches/read.sp benches/write.sp benches/energy.sp \
            benches/column.sp
STRIKE   := benches/strike.sp
KEEPER   := benches/keeper.sp
LEAKAGE  := benches/leakage.sp
SLICE    := benches/slice_read.sp
RAMP     := benches/ramp.sp
NEED     := benches/need.sp
RETENTION := benches/retention.sp

.PHONY: all sim test pytest signoff vth plots datasheet-plots layout crossings need clean

all: $(NETLISTS) $(DECKS) $(STRIKE) $(KEEPER) $(LEAKAGE) $(SLICE) $(RAMP) $(NEED) $(RETENTION)

# ---------------------------------------------------------------------------
# Generated netlists and decks
# ---------------------------------------------------------------------------
$(NETLISTS) &: netlists/generate.py
	$(PYTHON) netlists/generate.py

$(DECKS) &: benches/generate.py benches/stimulus.py
	$(PYTHON) benches/generate.py

$(STRIKE): benches/strike_deck.py benches/stimulus.py
	$(PYTHON) benches/strike_deck.py

$(KEEPER): benches/keeper_deck.py benches/stimulus.py
	$(PYTHON) benches/keeper_deck.py

$(LEAKAGE): benches/leakage_deck.py benches/stimulus.py
	$(PYTHON) benches/leakage_deck.py

$(SLICE): benches/slice_read_deck.py benches/stimulus.py
	$(PYTHON) benches/slice_read_deck.py

$(RAMP): benches/ramp_deck.py benches/stimulus.py
	$(PYTHON) benches/ramp_deck.py

$(NEED): benches/need_deck.py benches/stimulus.py
	$(PYTHON) benches/need_deck.py

$(RETENTION): benches/retention_deck.py benches/stimulus.py
	$(PYTHON) benches/retention_deck.py

# ---------------------------------------------------------------------------
# Macro at typical, with what was written and read
# ---------------------------------------------------------------------------
sim: all
	$(SIGNOFF) sim signoff/illum.toml macro --corner typical
	grep -E '^cycle ' build/signoff/illum.sim.macro/spec/macro/typical/run.log

# ---------------------------------------------------------------------------
# Tests and the whole sign-off
# ---------------------------------------------------------------------------
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest tests -q

signoff: all layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	cat signoff/pending
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# ---------------------------------------------------------------------------
# Threshold and off-current sweep
# ---------------------------------------------------------------------------
vth:
	$(SIGNOFF) sim signoff/illum.toml vth_sweep --corner slow_cold,fast_hot -j 1

plots: vth
	$(PYTHON) doc/plots/threshold_sweep.py

# Each generator reruns its own benches, one simulation at a time.
datasheet-plots: all layout
	$(PYTHON) doc/plots/read_slow_cold.py
	$(PYTHON) doc/plots/write_sf_cold.py
	$(PYTHON) doc/plots/strike.py
	$(PYTHON) doc/plots/leakage_corners.py
	$(PYTHON) doc/plots/rail_supply.py

# ---------------------------------------------------------------------------
# Column slice layout (needs gdstk)
# ---------------------------------------------------------------------------
layout: build/gds/illum_slice.gds

build/gds/illum_slice.gds: layout/illum_slice.py
	$(PYTHON) layout/illum_slice.py

# ---------------------------------------------------------------------------
# Crossing corners, outside CI
# ---------------------------------------------------------------------------
CROSSINGS := fs_cold_low,fs_hot_high,ff_hot_low,ss_cold_high,ss_cold_fast_passives,ss_hot_fast_passives,ff_hot_slow_passives

# Every bench runs even where an earlier one misses a row, so the whole
# table is recorded; the exit status is that of the last bench.
crossings: all layout
	for bench in read write keeper; do \
	  $(SIGNOFF) sim crossings/crossings.toml $$bench --corner $(CROSSINGS) -j 1 \
	    --out build/crossings/$$bench; \
	done

# ---------------------------------------------------------------------------
# Lowest held rail that writes a 1, outside CI
# ---------------------------------------------------------------------------
# ss_cold_high is slow_cold at another supply, so the supply sweep covers it.
NEED_CORNERS  := slow_cold,slow_hot,sf_cold,sf_hot,ss_cold_fast_passives,ss_hot_fast_passives
NEED_SUPPLIES := 0.9,0.95,1.0,1.05,1.1,1.15,1.2,1.25,1.3,1.32

need: all layout
	$(SIGNOFF) sim crossings/crossings.toml need --corner $(NEED_CORNERS) --at vdd=$(NEED_SUPPLIES) \
	  -j 2 --out build/need
	$(PYTHON) benches/need_table.py build/need

clean:
	rm -rf build
