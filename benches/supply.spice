* supply through the package and board line, and the reference current
Vdd vdd 0 {vdd}
Lsup vdd vline 50p
Rsup vline vcc 0.5
Iref vdd iref 1m
