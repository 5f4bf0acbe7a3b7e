# Geometric checks on the built GDS, included by the top Makefile after CELLS and GDS

.PHONY: check-rings test-rings

check-rings: $(GDS)
	$(PYTHON_EXE) checks/rings.py --cells checks/rings.cells $(GDS)

test-rings:
	$(PYTHON_EXE) tests/test_rings.py
