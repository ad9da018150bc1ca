TCLSH    ?= tclsh
BALVANE  := $(TCLSH) bin/balvane
CELLS    := sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__clkinv_8 \
            sky130_fd_sc_hd__mux2_2 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__fa_1
CORNERS  := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
CI_CORNER := tt_025C_1v80

.PHONY: all full ci merge netlists rebuilt-netlists samples test signoff signoff-full pending clean

# MAIN JOB
all: full

full:
	$(BALVANE) characterise -scope full
	for corner in $(CORNERS); do $(BALVANE) merge $$corner || exit 1; done

ci:
	$(BALVANE) characterise -scope ci
	$(BALVANE) merge $(CI_CORNER)

merge:
	for corner in $(CORNERS); do $(BALVANE) merge $$corner || exit 1; done

# EXTRACTION
netlists:
	$(BALVANE) netlists netlists $(CELLS)

rebuilt-netlists:
	$(BALVANE) netlists build/netlists $(CELLS)

# GENERATED SAMPLES
samples: ci
	mkdir -p samples
	cp build/lib/$(CI_CORNER)/*.lib samples/

# CHECKS
test:
	$(TCLSH) tests/all.tcl

signoff: ci rebuilt-netlists
	signoff run signoff/tt.toml

signoff-full: full
	signoff run signoff/full.toml

pending:
	$(BALVANE) pending signoff/pending

clean:
	rm -rf build
