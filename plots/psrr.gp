load "plots/style.gp"

set title "Supply rejection referred to INP"
set logscale x
set xrange [100:1e8]
set mxtics 10
set format x "%.0s%c"
set xlabel "Frequency (Hz)"
set ylabel "PSRR (dB)"
set yrange [0:90]
set key top right

plot for [i = 1:words(corners)] table("psrr", i) using 1:2 with lines lt i title key(i)
