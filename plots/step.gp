load "plots/style.gp"

set title "Test-mode step, 100 mV at TEST_IN with TEST_EN high"
set xrange [0:300]
set xtics 50
set mxtics 5
set xlabel "Time (ns)"
set ylabel "Change from the operating point (mV)"
set yrange [-125:125]
set key center right

plot for [i = 1:words(corners)] table("step", i) using 1:3 with lines lt i title key(i), \
     for [i = 1:words(corners)] table("step", i) using 1:2 with lines lt i dt 2 notitle, \
     NaN with lines lc "gray30" dt 1 title "OUT", \
     NaN with lines lc "gray30" dt 2 title "TEST_IN"
