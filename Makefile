# Pecktap build and sign-off

PYTHON ?= python3
CONFIGS := signoff/primitives.toml signoff/bias.toml signoff/tdc.toml

.PHONY: all gds netlists cells images check test signoff ring clean

all: gds netlists

# build layouts and schematic netlists from the generators
gds:
	$(PYTHON) -m pecktap.build gds build/gds

netlists:
	$(PYTHON) -m pecktap.build netlists build/cells

# refresh the committed netlists in cells/ after a generator change
cells: netlists
	cp build/cells/*.spice cells/

# render pictures for the user guide
images: gds
	$(PYTHON) scripts/render.py build/gds doc/images mirror_1x4 mirror_1x4_ring mirror_p2x6_l355 \
		pair_abba pair_abba_baab capbank_4x4 res_1p41x3 bias_ref bias bias_decap tap_latch

test: all
	$(PYTHON) -m pytest -q tests

ring: gds
	$(PYTHON) -m pecktap.ring_check build/gds/mirror_1x4_ring.gds mirror_1x4_ring
	$(PYTHON) -m pecktap.ring_check build/gds/mirror_p1x4_ring.gds mirror_p1x4_ring --kind n
	$(PYTHON) -m pecktap.ring_check build/gds/mirror_p1x4_vsub.gds mirror_p1x4_vsub
	$(PYTHON) -m pecktap.ring_check build/gds/bias_ref.gds bias_ref
	$(PYTHON) -m pecktap.ring_check build/gds/bias.gds bias

signoff: all
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

clean:
	rm -rf build
