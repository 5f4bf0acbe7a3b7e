#!/bin/sh
# Tools the project needs, installed where a package serves them.
set -e

missing=""
for tool in magic netgen klayout ngspice signoff; do
    command -v $tool >/dev/null 2>&1 || missing="$missing $tool"
done
if [ -n "$missing" ]; then
    echo "deps: not on PATH:$missing (they come with the machine image, not from a package)" >&2
    exit 1
fi
[ -n "${PDK_ROOT:-}" ] || {
    echo "deps: PDK_ROOT is not set; it names the folder that holds ihp-sg13g2" >&2
    exit 1
}
[ -f "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" ] || {
    echo "deps: the ihp-sg13g2 kit is missing under $PDK_ROOT" >&2
    exit 1
}

packages=""
command -v tclsh >/dev/null 2>&1 || packages="$packages tcl"
command -v make >/dev/null 2>&1 || packages="$packages make"
command -v rsync >/dev/null 2>&1 || packages="$packages rsync"
command -v git >/dev/null 2>&1 || packages="$packages git"
command -v gnuplot >/dev/null 2>&1 || packages="$packages gnuplot-nox"
command -v tclsh >/dev/null 2>&1 && echo 'package require csv; package require json' | tclsh >/dev/null 2>&1 \
    || packages="$packages tcllib"
if [ -n "$packages" ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $packages
fi
echo 'package require tcltest 2; package require csv; package require json' | tclsh || {
    echo "deps: tclsh lacks tcltest or tcllib (csv, json)" >&2
    exit 1
}

python=${PYTHON_EXE:-/opt/eda/bin/python3}
"$python" -c 'import klayout.db, numpy' 2>/dev/null || "$python" -m pip install -q klayout numpy
echo "deps: tools and packages present"
