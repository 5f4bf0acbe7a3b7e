CROSSINGS := crossings
STUDY = crossings

.PHONY: crossings-old check-latchup-old

crossings-old:
	@echo $(CROSSINGS)

check-latchup-old:
	@echo $(STUDY)
