set encoding utf8
set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set output output

set grid xtics ytics mxtics mytics lc "gray85" lw 0.5, lc "gray93" lw 0.5
set key top right box opaque samplen 3 spacing 1.1 font ",8"
set border lw 0.8
set bmargin 4.5

set linetype 1 lc "black" lw 1.4 dt 1
set linetype 2 lc "#c0392b" lw 1.4 dt 1
set linetype 3 lc "#2166ac" lw 1.4 dt 1
set linetype 4 lc "#1b7837" lw 1.4 dt 1
set linetype 5 lc "#e08214" lw 1.4 dt 1

set label 100 made_by at screen 0.99, 0.02 right font ",7" tc "gray40" front

corner(i) = word(corners, i)
table(name, i) = sprintf("%s/%s_%s.dat", data, name, corner(i))
key(i) = value("key_" . corner(i))
