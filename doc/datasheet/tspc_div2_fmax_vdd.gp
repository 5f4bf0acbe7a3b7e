# Reads fmax_vdd.tsv of make characterise (first argument) and writes the PNG (second)

set datafile separator tab
set datafile columnheaders
stats ARG1 using "fmax_ghz" nooutput
if (!exists("STATS_records") || STATS_records == 0) { exit error "no figures in ".ARG1 }

set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output ARG2
set title "tspc_div2 fmax against supply, 10 fF load"
set xlabel "VDD (V)"
set ylabel "fmax (GHz)"
set key top left
set grid

corners = "tt ss_cold ff_hot"
colours = "#000000 #1f5fbf #c0281f"
pick(corner, mode) = (strcol("corner") eq corner && strcol("mode") eq mode) ? column("vdd_v") : NaN

plot for [i=1:3] ARG1 using (pick(word(corners, i), "nominal")):"fmax_ghz" with linespoints \
        lc rgb word(colours, i) dt 1 pt 7 ps 0.8 title word(corners, i)." nominal", \
     for [i=1:3] ARG1 using (pick(word(corners, i), "lowpower")):"fmax_ghz" with linespoints \
        lc rgb word(colours, i) dt 2 pt 9 ps 0.9 title word(corners, i)." low-power"
