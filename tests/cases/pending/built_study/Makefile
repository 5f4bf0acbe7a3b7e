.PHONY: crossings

crossings: build/gds
	tclsh char/crossings.tcl
