.PHONY: check-latchup crossings

check-latchup: $(GDS)
	@true

crossings:
	@true
