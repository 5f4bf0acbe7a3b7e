# Reads body_current.tsv of make characterise (first argument) and writes the PNG (second)

set datafile separator tab
set datafile columnheaders
stats ARG1 using "ivnb_na" nooutput
if (!exists("STATS_records") || STATS_records == 0) { exit error "no figures in ".ARG1 }

set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output ARG2
set title "tspc_div2 body-pin current, low-power mode, VDD 0.8 V"
set xlabel "temperature (C)"
set ylabel "DC current (nA)"
set logscale y
set xrange [-45:130]
set format y "%.0e"
set key top left
set grid

processes = "tt ss ff"
colours = "#000000 #1f5fbf #c0281f"
pick(process) = strcol("process") eq process ? column("temp_c") : NaN

plot for [i=1:3] ARG1 using (pick(word(processes, i))):"ivnb_na" with linespoints \
        lc rgb word(colours, i) dt 1 pt 7 ps 0.8 title word(processes, i)." VNB", \
     for [i=1:3] ARG1 using (pick(word(processes, i))):"ivpb_na" with linespoints \
        lc rgb word(colours, i) dt 2 pt 9 ps 0.9 title word(processes, i)." VPB"
