# Reads power_fin.tsv of make characterise (first argument) and writes the PNG (second)

set datafile separator tab
set datafile columnheaders
stats ARG1 using "power_uw" nooutput
if (!exists("STATS_records") || STATS_records == 0) { exit error "no figures in ".ARG1 }

set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output ARG2
set title "tspc_div2 power against input frequency, tt, 10 fF load"
set xlabel "input frequency (GHz)"
set ylabel "power (uW)"
set key top left
set grid

# a point that does not divide is marked and not joined
pick(mode, divides) = (strcol("mode") eq mode && column("divides") == divides) ? column("fin_ghz") : NaN

plot ARG1 using (pick("nominal", 1)):"power_uw" with linespoints lc rgb "#000000" pt 7 ps 0.8 \
        title "nominal, 1.2 V", \
     ARG1 using (pick("lowpower", 1)):"power_uw" with linespoints lc rgb "#1f5fbf" dt 2 pt 9 ps 0.9 \
        title "low-power, 0.8 V", \
     ARG1 using (pick("nominal", 0)):"power_uw" with points lc rgb "#000000" pt 2 ps 1.2 \
        title "nominal, does not divide", \
     ARG1 using (pick("lowpower", 0)):"power_uw" with points lc rgb "#1f5fbf" pt 2 ps 1.2 \
        title "low-power, does not divide"
