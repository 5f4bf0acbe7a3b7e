# Reads edge_limit.tsv of make crossings (first argument) and writes the PNG (second)

set datafile separator tab
set datafile columnheaders
stats ARG1 using "edge_ns" nooutput
if (!exists("STATS_records") || STATS_records == 0) { exit error "no figures in ".ARG1 }

set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output ARG2
set title "tspc_div2 largest equal clock rise and fall that divide, 10 MHz"
set ylabel "edge, 10 to 90 % (ns)"
set key top right
set grid ytics
set yrange [0:55]
set xrange [-0.7:14.7]
set xtics rotate by 45 right
set xtics ("tt -40" 0, "tt 27" 1, "tt 125" 2, "ss -40" 3, "ss 27" 4, "ss 125" 5, "ff -40" 6, \
    "ff 27" 7, "ff 125" 8, "sf -40" 9, "sf 27" 10, "sf 125" 11, "fs -40" 12, "fs 27" 13, "fs 125" 14)

# process and temperature to a place on the axis, a mode beside the other
process(name) = name eq "tt" ? 0 : name eq "ss" ? 1 : name eq "ff" ? 2 : name eq "sf" ? 3 : name eq "fs" ? 4 : NaN
place(t) = 3 * process(strcol("process")) + (column("temp") < 0 ? 0 : column("temp") < 100 ? 1 : 2)
pick(mode, bound, shift) = (strcol("mode") eq mode && column("lower_bound") == bound) ? place(0) + shift : NaN

plot ARG1 using (pick("nominal", 0, -0.15)):"edge_ns" with points lc rgb "#000000" pt 7 ps 1.0 \
        title "nominal, 1.2 V", \
     ARG1 using (pick("nominal", 1, -0.15)):"edge_ns" with points lc rgb "#000000" pt 8 ps 1.2 \
        title "nominal, search top (lower bound)", \
     ARG1 using (pick("lowpower", 0, 0.15)):"edge_ns" with points lc rgb "#1f5fbf" pt 5 ps 1.0 \
        title "low-power, 0.8 V", \
     ARG1 using (pick("lowpower", 1, 0.15)):"edge_ns" with points lc rgb "#1f5fbf" pt 8 ps 1.2 \
        title "low-power, search top (lower bound)"
