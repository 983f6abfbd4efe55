set terminal pngcairo size 720,460 font "DejaVu Sans,10"
set title "Line delay against vctrl, every band (schematic, tt, doc/plots/tuning.sp)"
set xlabel "vctrl (V)"
set ylabel "ref to fb delay (ns)"
set grid
set key outside right
set xrange [0.28:0.87]
set arrow from 0.35, graph 0 to 0.35, graph 1 nohead dashtype 2
set arrow from 0.80, graph 0 to 0.80, graph 1 nohead dashtype 2
plot for [b=0:7] data using ($1==b ? $2 : NaN):3 with linespoints pointtype 7 pointsize 0.6 title sprintf("band %d", b)
