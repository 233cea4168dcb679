load "plots/style.gp"

set title "THD at 1.8 Vpp output against frequency"
set logscale x
set xrange [0.8:20]
set xtics (1, 2, 5, 10, 15)
set xlabel "Frequency (MHz)"
set ylabel "THD (dBc)"
set key top left

plot for [i = 1:words(corners)] table("thd_frequency", i) using 1:2 with linespoints lt i pt 7 ps 0.6 title key(i)
