# Hold leakage: gnuplot -e "data='native.dat'; output='native.png'" native.gp

set terminal pngcairo size 760,520 font ",10"
set output output
set logscale y
set format y "10^{%L}"
set xlabel "Input in hold (V), top plate at 0.35 V"
set ylabel "Drain current at 85 °C (A/µm)"
set grid
set key inside right top font ",9"
set label 1 "dots: the table column is the hold VDS (0.25 V)\nelsewhere: the 0.25 V column, an upper bound" at graph 0.45, graph 0.62 font ",9"

# one color a device, tt solid and the leakiest corner dashed
colors = "#1f5fbf #1f5fbf #c0282d #c0282d #2a9d3a #2a9d3a"
do for [block = 0:5] {
    color = word(colors, block + 1)
    dash = block % 2 ? 2 : 1
    set style line block + 1 linewidth 2 linecolor rgb color dashtype dash pointtype 7 pointsize 1.2
}

plot for [block = 0:5] data index block using 1:2 with lines linestyle block + 1 title columnheader(2) noenhanced, \
     for [block = 0:5] data index block using 1:($3 == 0 ? $2 : 1/0) with points linestyle block + 1 notitle
