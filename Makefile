TCLSH = tclsh
LINTEL = $(TCLSH) tools/lintel
STAGE = tools/stage
# folder:extension
VIEWS = lef:lef lib:lib verilog:v

export TCLLIBPATH := $(CURDIR)/tcl

.PHONY: all cells access char views study test clean

# cells of the toggle-rate comparison, beside the kit's sg13g2_dfrbp_1
RATE_CELLS = tspc_div2_x1 c2mos_div2_x1 tgms_div2_x1 tspc_div23_x1

all:
	$(LINTEL) 'lintel::build all' 'lintel::char' 'lintel::views' 'lintel::report'

cells:
	$(LINTEL) 'lintel::build all'

access:
	$(LINTEL) 'lintel::access'

char:
	$(LINTEL) 'lintel::char' 'lintel::views'

study:
	$(LINTEL) 'lintel::fmax -cells {$(RATE_CELLS)} -corners {tt ss}' 'lintel::fmin' 'lintel::slews'

# Never part of test, because the rebuilt check compares these folders with build/.
views:
	for view in $(VIEWS); do \
		folder=$${view%%:*}; \
		extension=$${view##*:}; \
		mkdir -p $$folder && cp build/$$folder/*.$$extension $$folder/ || exit 1; \
	done

test:
	@$(STAGE) build $(LINTEL) 'lintel::build all'
	@$(STAGE) access $(LINTEL) 'lintel::access'
	@$(STAGE) characterise $(LINTEL) 'lintel::char' 'lintel::views'
	@$(STAGE) block echo 'block progdiv is not built yet (pending: plan:block)'
	@$(STAGE) signoff --tee build/signoff.log signoff run signoff/lintel.toml
	@$(STAGE) study $(LINTEL) 'lintel::fmax -cells {$(RATE_CELLS)} -corners {tt ss}' 'lintel::fmin' 'lintel::slews'
	@$(STAGE) tests $(TCLSH) tests/all.tcl
	@$(STAGE) report $(LINTEL) 'lintel::report'

clean:
	rm -rf build
