# Reads duty_load.tsv of make characterise (first argument) and writes the PNG (second)

set datafile separator tab
set datafile columnheaders
stats ARG1 using "duty_pct" nooutput
if (!exists("STATS_records") || STATS_records == 0) { exit error "no figures in ".ARG1 }

set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output ARG2
set title "tspc_div2 duty against load, nominal mode, 3 GHz"
set xlabel "load on Q (fF)"
set ylabel "duty (%)"
set key outside right top
set grid
set xrange [4:21]
set yrange [44:56]
set arrow from graph 0, first 45 to graph 1, first 45 nohead lc rgb "#808080" dt 3
set arrow from graph 0, first 55 to graph 1, first 55 nohead lc rgb "#808080" dt 3

# only points that divide
corners = "tt ss_hot ss_cold ff_hot ff_cold sf fs"
colours = "#000000 #d07000 #1f5fbf #c0281f #7f3fbf #2f8f2f #8f8f2f"
pick(corner) = (strcol("corner") eq corner && column("divides") == 1) ? column("cload_ff") : NaN

plot for [i=1:7] ARG1 using (pick(word(corners, i))):"duty_pct" with linespoints \
        lc rgb word(colours, i) pt 7 ps 0.7 title word(corners, i)
