load "plots/style.gp"

set title "Input-referred noise density, transducer resistance noiseless"
set logscale xy
set xrange [1e5:3e7]
set mxtics 10
set format x "%.0s%c"
set xlabel "Frequency (Hz)"
set ylabel "Noise density (nV/√Hz)"
set key top center

plot for [i = 1:words(corners)] table("noise", i) using 1:2 with lines lt i title key(i), \
     for [i = 1:words(corners)] table("noise", i) using 1:3 with lines lt i dt 2 notitle, \
     NaN with lines lc "gray30" dt 1 title "referred to INP", \
     NaN with lines lc "gray30" dt 2 title "referred to the source voltage"
