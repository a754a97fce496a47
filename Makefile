CONFIG := signoff/digbiquad.toml
CORNER := tt
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
BENCH := filter
PYTHON := python3

.PHONY: test pytest signoff filter sim corners mismatch design caps clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "pending rows (signoff/pending):"; cat signoff/pending; exit $$status

filter:
	signoff sim $(CONFIG) filter --corner $(CORNER)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

corners:
	signoff sim $(CONFIG) $(BENCH) --corner $(shell echo $(CORNERS) | tr ' ' ',')

mismatch:
	signoff sim $(CONFIG) offset --corner tt --samples 30

design:
	$(PYTHON) model/design.py

caps:
	$(PYTHON) ip/caps.py

clean:
	rm -rf build
