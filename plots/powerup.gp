load "plots/style.gp"

set title sprintf("Power-up, test-mode excursion and echo burst, %s", key(1))
set xrange [0:21]
set xtics 2
set mxtics 2
set xlabel "Time (µs)"
set ylabel "Voltage (V)"
set yrange [-0.2:4.2]
set key top left horizontal Left reverse width 1

file = table("powerup", 1)
plot file using 1:2 with lines lc "gray60" lw 3.5 title "VDD", \
     file using 1:3 with lines lt 5 title "WAKE", \
     file using 1:4 with lines lt 4 title "TEST_EN", \
     file using 1:5 with lines lt 3 title "OUT", \
     file using 1:6 with lines lt 2 title "VMID"
