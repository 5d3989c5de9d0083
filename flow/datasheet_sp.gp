# Datasheet S-parameters
# Set by flow/datasheet.tcl: data, output, heading, first, second, low, high (GHz), footer

set terminal pngcairo size 640,400 font ",9" noenhanced
set output output
set title heading
set xlabel "Frequency (GHz)"
set ylabel "dB"
set xrange [0:6]
set grid
set key right top box opaque
set bmargin 5
set label 1 footer at screen 0.01, screen 0.03 font ",7"

# Mark the band
set arrow 1 from first low, graph 0 to first low, graph 1 nohead dt 3 lc rgb "gray40"
set arrow 2 from first high, graph 0 to first high, graph 1 nohead dt 3 lc rgb "gray40"

# Draw tt solid and the worst corner dashed
plot data index 0 using 1:3 with lines lw 2 lc rgb "#1f77b4" title "S21, ".first, \
     data index 0 using 1:2 with lines lw 2 lc rgb "#d62728" title "S11, ".first, \
     data index 1 using 1:3 with lines lw 2 dt 2 lc rgb "#1f77b4" title "S21, ".second, \
     data index 1 using 1:2 with lines lw 2 dt 2 lc rgb "#d62728" title "S11, ".second
