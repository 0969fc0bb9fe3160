PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/nelqa.toml

.PHONY: all deps tables unit loop loop-carry loop-full model model-bench corners noise ring-plots ring-starts detector-seeds signoff test clean

all: tables

deps:
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

tables:
	$(PYTHON) -m tools.tables

unit:
	$(PYTHON) -m pytest -q tests

loop: deps
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	mkdir -p doc/plots
	cp "$$(find build/signoff -name loop_settle.png | head -n 1)" doc/plots/loop_settle_tt.png

# phase steps on transistors at tt with the lock code on the 511/512 carry and on the 32-code carry at 544
loop-carry: deps
	mkdir -p build/loop-carry
	for code in 512 544; do \
	  $(PYTHON) -m benches.loop --carry $$code --corner tt --folder build/loop-carry/$$code \
	    > build/loop-carry/$$code.txt 2>&1; status=$$?; cat build/loop-carry/$$code.txt; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

loop-full: deps
	mkdir -p build/loop-full
	$(PYTHON) -m benches.loop --full --corner tt --folder build/loop-full | tee build/loop-full/result.txt

model: deps
	$(PYTHON) -m model.phy --plot doc/plots/model_lock_tt.png

model-bench: deps
	$(PYTHON) -m model.speed

corners: deps
	for corner in tt ss ff; do $(PYTHON) -m model.fit --corner $$corner --write || exit 1; done

# phase noise plots and jitter records of the committed parameters, at the model bench's trimmed setting
# (about 2.5 CPU minutes a corner); run after make corners
noise: deps
	for corner in tt ss ff; do \
	  $(PYTHON) -m model.bench --corner $$corner --parameters model/corners/$$corner.json \
	    --folder build/model-noise/$$corner --noise-plot doc/plots/phase_noise_$$corner.png \
	    --noise-record model/corners/$${corner}_noise.json || exit 1; \
	done

# tuning curves of the last signoff sim of the ring bench, both temperature ends of each corner
ring-plots:
	for corner in tt ss ff; do \
	  points=$$(find build/signoff -path "*/spec/ring/$${corner}_*" -name ring_tuning_points.csv | grep -v wscale); \
	  if [ -n "$$points" ]; then \
	    $(PYTHON) -m benches.ring --plot $$points --output doc/plots/ring_tuning_$$corner.png \
	      --title "ring tuning at $$corner, -20 and 105 °C, wscale 1, schematic, signoff sim of bench ring"; \
	  fi; \
	done

# every seed's start from rest at tt, ss and ff, both temperature ends (about 75 CPU minutes)
ring-starts:
	$(PYTHON) -m benches.ring --starts-sweep doc/ring_starts.rst

# the detector bench at ff over seeds 17 to 64, beyond the 16 that sign-off judges (about 25 CPU minutes)
detector-seeds:
	mkdir -p build/detector-seeds
	$(PYTHON) -m benches.detector --corner ff --first-seed 17 --seeds 48 --folder build/detector-seeds/run \
	  > build/detector-seeds/result.txt 2>&1; status=$$?; cat build/detector-seeds/result.txt; exit $$status

signoff:
	$(SIGNOFF) run $(CONFIG)

test: deps tables unit
	$(SIGNOFF) run $(CONFIG)
	@echo "open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

clean:
	rm -rf build
