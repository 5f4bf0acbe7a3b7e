STUDY := crossings

$(STUDY): build/gds
	tclsh char/crossings.tcl
