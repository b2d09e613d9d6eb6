* orapa60 testbench fixture: supply line, reference current, 50 ohm ports
.include supply.spice
.param pin_dbm=-30 f0=60e9 ramp=100p
.param vs_amp={2*sqrt(2*50*1e-3*pwr(10, pin_dbm/10))}

* input port: EMF with its envelope ramped, 50 ohm source
Bsrc src 0 V = {vs_amp}*sin(2*pi*f0*time)*min(time/ramp, 1)
Rsrc src rfin 50

* antenna port
Rload rfout 0 50

Xdut rfin rfout vcc iref vcc 0 orapa60
