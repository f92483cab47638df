# ------------------------------------------------------------------
#  Makefile  Builds, characterises and signs off the Uskel cells
# ------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON  ?= $(or $(PYTHON_EXE),python3)
TCLSH   ?= tclsh
SIGNOFF ?= signoff

CELLS   := uskel_bias uskel_buf_2 uskel_fill_1 uskel_fill_2 uskel_fill_4
CORNERS := tt ss
LIBS    := build/lib/uskel_tt_1p20V_27C.lib build/lib/uskel_ss_1p08V_120C.lib
SOURCES := $(wildcard tcl/*.tcl tcl/cells/*.tcl)

.PHONY: all cells views contacts pincap stripes study check test signoff clean
.DELETE_ON_ERROR:

all: $(LIBS) build/verilog/stamp

# ---- cells ----------------------------------------------------------

build/mag/stamp: $(SOURCES)
	rm -rf build/mag build/gds build/cdl build/lef build/datasheet
	$(MAGIC) tcl/build.tcl > build.log 2>&1 || { tail -40 build.log; exit 1; }
	grep '^built' build.log
	for cell in $(CELLS); do \
	  $(PYTHON) tcl/extblock.py build/gds/$$cell.magic.gds build/gds/$$cell.gds || exit 1; \
	done
	touch $@

cells: build/mag/stamp

# ---- extraction and views ---------------------------------------------

build/extracted/stamp: build/mag/stamp
	$(SIGNOFF) extract signoff/uskel.toml
	touch $@

NETLISTS := build/extracted/uskel_buf_2.spice build/extracted/uskel_bias.spice

build/char/cin_%.txt: build/extracted/stamp char/cin.tcl char/cells.tcl
	$(TCLSH) char/cin.tcl $* $(NETLISTS)

build/char/cin_schematic_tt.txt: build/mag/stamp char/cin.tcl char/cells.tcl
	$(TCLSH) char/cin.tcl -out $@ -work build/char/spice_schematic_tt tt \
	  build/cdl/uskel_buf_2.cdl build/cdl/uskel_bias.cdl

build/lib/uskel_tt_1p20V_27C.lib: build/char/cin_tt.txt build/mag/stamp char/liberty.tcl char/cells.tcl
	$(TCLSH) char/liberty.tcl tt $@

build/lib/uskel_ss_1p08V_120C.lib: build/char/cin_ss.txt build/mag/stamp char/liberty.tcl char/cells.tcl
	$(TCLSH) char/liberty.tcl ss $@

build/verilog/stamp: char/verilog.tcl char/cells.tcl
	$(TCLSH) char/verilog.tcl build/verilog
	touch $@

# Copies the built views into the committed folders. CI never runs it,
# so a source change committed without its views fails 'rebuilt'.
views: all
	rm -rf cdl lef lib verilog
	mkdir -p cdl lef lib verilog
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	$(TCLSH) doc/cells_table.tcl build/datasheet > doc/cells.rst
	cp build/datasheet/sizing.rst doc/sizing.rst

# ---- checks -----------------------------------------------------------

test:
	bash tests/run.sh

signoff: all
	$(SIGNOFF) run signoff/uskel.toml

# Two contact cuts per 200 uA on every terminal that carries tail current.
contacts: build/mag/stamp
	$(PYTHON) submit/contacts.py build/gds/uskel_buf_2.gds build/gds/uskel_bias.gds \
	  --iss uskel_buf_2=200e-6 --iss uskel_bias=50e-6

# Input pins of the drawn buffer against its schematic.
pincap: build/char/cin_tt.txt build/char/cin_schematic_tt.txt
	bash tests/listed.sh own:pincap:uskel_buf_2 \
	  $(PYTHON) char/pincap.py --cell uskel_buf_2 --pins A,A_N --outputs Y,Y_N \
	  --extracted build/char/cin_tt.txt --schematic build/char/cin_schematic_tt.txt \
	  --netlist build/extracted/uskel_buf_2.spice

# Pair width study of uskel_buf_2, about two minutes; CI never runs it.
study:
	$(TCLSH) doc/study/pair_sweep.tcl

# Capacitance of the two input pin stripes alone, as the template
# draws them.
stripes:
	mkdir -p build/study
	$(MAGIC) doc/study/pin_stripes.tcl > build/study/stripes.log 2>&1
	grep -i '^C' build/study/stripes/pin_stripes.spice

check: all
	bash tests/run.sh
	$(MAKE) --no-print-directory contacts
	$(MAKE) --no-print-directory pincap
	$(SIGNOFF) run signoff/uskel.toml
	bash tests/run.sh --summary

clean:
	rm -rf build build.log
