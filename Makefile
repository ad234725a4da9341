# fatchop: chopper-stabilized bridge readout channel on IHP SG13G2.
# make test   the short tests of the project's own measurement code, then the whole sign-off
#             (signoff run; only SIGNOFF PASS is signed off), then the list of what is still open
# make demo   the channel at the typical corner: function, offset (nominal), supply and wake
# make rtl    the chop controller compiled for Icarus (build/fc_ctrl.vvp), which the benches
#             with the co-simulated controller load; test and demo build it first
CONFIG = signoff/fatchop.toml
RTL = rtl/fc_ctrl.sv rtl/fc_ctrl_cosim.sv

.PHONY: test pytest signoff demo rtl

test: pytest signoff

rtl: build/fc_ctrl.vvp

build/fc_ctrl.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $(RTL)

pytest:
	python3 -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG); status=$$?; echo "---- signoff/pending (open items) ----"; cat signoff/pending; exit $$status

demo: rtl
	signoff sim $(CONFIG) function --corner tt
	signoff sim $(CONFIG) offset --corner tt --samples 0
	signoff sim $(CONFIG) supply --corner tt
	signoff sim $(CONFIG) wake --corner tt
