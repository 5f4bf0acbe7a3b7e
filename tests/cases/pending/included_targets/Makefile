all:
	@true

include checks/checks.mk
