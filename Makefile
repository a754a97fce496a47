CONFIG := signoff/digbiquad.toml
CELLS := ota bias caps tgate nswitch clkgen pdown
CORNER := tt
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
BENCH := filter
PYTHON := python3
RUN := the last signoff run

.PHONY: test pytest layout model layout-png plots crossings signoff filter thd datasheet sim corners mismatch design caps clean

test: pytest layout signoff

pytest: model
	$(PYTHON) -m pytest -q tests

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build/layout
	@for cell in $(CELLS); do \
	  rm -f build/layout/$$cell.gds; \
	  $(MAGIC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
	  if ! test -s build/layout/$$cell.gds || grep -q "^Error" build/layout/$$cell.log; then \
	    grep -v "^Diagnostic" build/layout/$$cell.log | tail -5; echo "layout of $$cell failed"; exit 1; \
	  fi; \
	  grep "um$$" build/layout/$$cell.log; \
	  if ! klayout -b -r layout/implants.drc -rd input=build/layout/$$cell.gds -rd report=$(CURDIR)/build/layout/$$cell.implants.lyrdb \
	      > build/layout/$$cell.implants.log 2>&1 || grep -q "ERROR" build/layout/$$cell.implants.log; then \
	    grep -v "^ " build/layout/$$cell.implants.log; echo "implant rules of $$cell failed"; exit 1; \
	  fi; \
	  (cd build/layout && CELL=$$cell $(MAGIC) ../../layout/extract.tcl < /dev/null > $$cell.extract.log 2>&1); \
	  if ! grep -q "exttospice finished" build/layout/$$cell.extract.log; then \
	    tail -5 build/layout/$$cell.extract.log; echo "extraction of $$cell failed"; exit 1; \
	  fi; \
	  $(PYTHON) layout/merge.py build/layout/$$cell.magic.spice ip/$$cell.spice $$cell build/layout/$$cell.spice || exit 1; \
	done

# the real-number model under verilator; model/model.py runs it
model:
	mkdir -p build/model
	verilator --binary -j 1 -Wall -Wno-DECLFILENAME --top-module digbiquad_tb -Mdir build/model -o digbiquad \
	  model/digbiquad.sv model/digbiquad_tb.sv > build/model/build.log 2>&1 || (tail -20 build/model/build.log; exit 1)

datasheet:
	$(PYTHON) doc/datasheet.py build/signoff/digbiquad --run "$(RUN)"

# each capacitor array on its own, either side of the 9.6 um gap at x = 139.2 um
layout-png: layout
	$(PYTHON_EXE) layout/picture.py build/layout/ota.gds ota doc/ota_layout.png
	$(PYTHON_EXE) layout/picture.py build/layout/caps.gds caps doc/caps_int1.png --box=-7.7,-87.52,139.2,8.2
	$(PYTHON_EXE) layout/picture.py build/layout/caps.gds caps doc/caps_int2.png --box=139.2,-87.52,243.7,8.2

plots:
	$(PYTHON) doc/plots.py build/signoff/digbiquad doc

crossings: layout
	$(PYTHON) crossings/report.py --jobs 4

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "pending rows (signoff/pending):"; cat signoff/pending; exit $$status

filter:
	signoff sim $(CONFIG) filter --corner $(CORNER)

thd: layout
	signoff sim bench/thd.toml thd --corner $(CORNER)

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
