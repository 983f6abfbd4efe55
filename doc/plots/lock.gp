set terminal pngcairo size 720,520 font "DejaVu Sans,10"
set multiplot layout 2,1 title "Lock from vpre on the kept band, 600 MHz, tt (pump and detector extracted; make plots)"
set grid
set ylabel "phase error fb - ref (ps)"
set xlabel "reference cycle after preset release"
# cycles where the deck found no fb crossing carry 1e4 ps, and are left out here
plot errors using 1:($2 < 5000 ? $2 : 1/0) with lines linewidth 2 notitle
set ylabel "vctrl (V)"
set xlabel "time (ns)"
plot vctrl using ($1*1e9):2 with lines linewidth 2 notitle
unset multiplot
