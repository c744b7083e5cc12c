# Ron against input: gnuplot -e "data='tgate.dat'; output='tgate.png'" tgate.gp

set terminal pngcairo size 760,520 font ",10"
set output output
set logscale y
set format y "10^{%L}"
set xlabel "Vin (V)"
set ylabel "Ron (Ω)"
set xrange [0:1]
set grid
set key inside right top font ",9" spacing 1.1

# tt solid, the slowest corner dashed
colors = "#1f5fbf #c0282d #2a9d3a #e08a00"
do for [block = 0:7] {
    color = word(colors, block % 4 + 1)
    dash = block < 4 ? 1 : 2
    set style line block + 1 linewidth 2 linecolor rgb color dashtype dash
}

plot for [block = 0:7] data index block using 1:2 with lines linestyle block + 1 title columnheader(2) noenhanced
