# fatchop: chopper-stabilized bridge readout channel on IHP SG13G2.
# make test   the short tests of the project's own measurement code, then the whole sign-off
#             (signoff run; only SIGNOFF PASS is signed off), then the list of what is still open
# make demo   the channel at the typical corner: function, offset (nominal), supply and wake
# make static the offset's raw, static and dynamic terms over the offset row's 20 seeds, at
#             tt, slow and fast (outside CI, about 80 core-minutes a corner)
CONFIG = signoff/fatchop.toml

.PHONY: test pytest signoff demo static

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG); status=$$?; echo "---- signoff/pending (open items) ----"; cat signoff/pending; exit $$status

demo:
	signoff sim $(CONFIG) function --corner tt
	signoff sim $(CONFIG) offset --corner tt --samples 0
	signoff sim $(CONFIG) supply --corner tt
	signoff sim $(CONFIG) wake --corner tt

static:
	for corner in tt slow fast; do \
		signoff sim static/fatchop_static.toml static --corner $$corner --samples 20 --out build/static_$$corner || exit 1; \
	done
