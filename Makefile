# zosdlab -- make test is what CI runs; make bench holds the long sweeps.
# Per lab: make ref LAB=5, make bench LAB=5, make test-lab LAB=5.
export PDK_ROOT ?= /opt/pdk
# the grader runs every tool with PDK=ihp-sg13g2, whatever the shell names
LAB ?= 5

.PHONY: test test-unit test-tool test-lab ref faults bench datasheet setup
# everything: the grader's unit tests, its tool tests, then every lab's own tests
test:
	tclsh tests/all.tcl

test-unit:
	tclsh tests/all.tcl unit

test-tool:
	tclsh tests/all.tcl tool

# one lab's own tests (labs/<n>-*/tests/*.test)
test-lab:
	tclsh tests/all.tcl $(LAB)

# a lab's reference through the grader: every corner, pre and post layout
ref:
	bin/zosdlab ref $(LAB)

faults:
	bin/zosdlab faults

# the long form: the reference with 30 Monte Carlo samples, then a class of five folders
# (tests/cases/class) graded side by side: its wall time against the tool CPU time
# over the cores, printed
bench:
	bin/zosdlab ref $(LAB) --mc 30
	tclsh tests/tool/bench-class.tcl

# the lab's datasheet, from its reference through the grader, into the lab's folder (MC=30 adds
# the Monte Carlo samples); a lab with an export.tcl also writes what another lab reads from its
# run (lab 5: extracted.tsv, for lab 6's loop)
datasheet:
	mkdir -p runs && bin/zosdlab ref $(LAB) --datasheet $(if $(MC),--mc $(MC)) 2>&1 | tee runs/datasheet-$(LAB).out
	d="$$(ls -d labs/$(LAB)-*)"; \
	cp "$$(sed -n 's/^datasheet: //p' runs/datasheet-$(LAB).out)" "$$d/datasheet.md"; \
	if [ -f "$$d/export.tcl" ]; then \
	  tclsh "$$d/export.tcl" "$$(sed -n 's/^results: .*, //p' runs/datasheet-$(LAB).out)" > "$$d/extracted.tsv"; fi

setup:
	bash .ci/setup
