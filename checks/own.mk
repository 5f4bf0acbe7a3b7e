# Own latch-up and wide-metal checks, included by the top Makefile after CELLS and GDS

.PHONY: check-latchup check-widemetal test-latchup test-widemetal

check-latchup: $(GDS)
	$(PYTHON_EXE) checks/latchup.py $(GDS)

check-widemetal: $(GDS)
	$(PYTHON_EXE) checks/widemetal.py $(GDS)

test-latchup:
	$(PYTHON_EXE) tests/test_latchup.py

test-widemetal:
	$(PYTHON_EXE) tests/test_widemetal.py
