# File helpers of the Tcl tests

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# writes path, making its folder first
proc spit {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

proc sha256 {path} {
    return [lindex [exec sha256sum $path] 0]
}
