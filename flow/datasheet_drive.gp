# Datasheet curves against drive
# Set by flow/datasheet.tcl: data, output, heading, first, second, footer

set terminal pngcairo size 640,400 font ",9" noenhanced
set output output
set title heading
set xlabel "Available drive (dBm)"
set ylabel "Output power (dBm), gain (dB)"
set y2label "PAE (%)"
set ytics nomirror
set y2tics
set y2range [0:*]
set grid
set key left top box opaque
set bmargin 5
set label 1 footer at screen 0.01, screen 0.03 font ",7"

# Draw tt solid and the worst corner dashed
plot data index 0 using 1:2 with lines lw 2 lc rgb "#1f77b4" title "Pout, ".first, \
     data index 0 using 1:3 with lines lw 2 lc rgb "#2ca02c" title "Gain, ".first, \
     data index 0 using 1:4 axes x1y2 with lines lw 2 lc rgb "#d62728" title "PAE, ".first, \
     data index 1 using 1:2 with lines lw 2 dt 2 lc rgb "#1f77b4" title "Pout, ".second, \
     data index 1 using 1:3 with lines lw 2 dt 2 lc rgb "#2ca02c" title "Gain, ".second, \
     data index 1 using 1:4 axes x1y2 with lines lw 2 dt 2 lc rgb "#d62728" title "PAE, ".second
