# Off-leakage against drive: gnuplot -e "data='drivers.dat'; output='drivers.png'" drivers.gp

set terminal pngcairo size 900,440 font ",10"
set output output
set logscale y
set format y "10^{%L}"
set grid
set key inside left top noenhanced
set offsets graph 0.15, graph 0.15, graph 0.3, graph 0.3

set multiplot layout 1,2
set logscale x
set format x "10^{%L}"
set xlabel "Ion at the weaker of ss and sf, -40 °C (A/µm)"
set ylabel "Ioff at fs, 85 °C (A/µm)"
plot data index 0 using 1:2 with linespoints linewidth 2 pointtype 7 linecolor rgb "#c0282d" title columnheader(4), \
     data index 0 using 1:2:(sprintf("L %s µm", stringcolumn(3))) with labels offset 1,0.8 left notitle

# the NMOS points are close together, so this panel is linear in Ion
unset logscale x
set format x "%g"
set xlabel "Ion at the weaker of ss and sf, -40 °C (µA/µm)"
unset ylabel
plot data index 1 using ($1 * 1e6):2 with linespoints linewidth 2 pointtype 5 linecolor rgb "#1f5fbf" title columnheader(4), \
     data index 1 using ($1 * 1e6):2:(sprintf("%s µm", stringcolumn(3))) with labels offset 0,-1.2 center notitle
unset multiplot
