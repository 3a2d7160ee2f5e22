gotempsense transfer
.include ../ip/gotempsense.spice
vsup vsup 0 {vdd}
rsup vsup vdd 10
ven en 0 {vdd}
xdut vdd 0 en vout gotempsense
.control
set num_threads=1
dc temp -40 125 5
print v(vout)
.endc
.end
