load "plots/style.gp"

set title "THD at 5 MHz against output amplitude"
set xrange [0.7:2.6]
set xtics 0.3
set xlabel "Output amplitude (Vpp)"
set ylabel "THD (dBc)"
set key top left

plot for [i = 1:words(corners)] table("thd_amplitude", i) using 1:2 with linespoints lt i pt 7 ps 0.6 title key(i)
