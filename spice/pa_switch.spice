* orapa60 bias switch: EN turns the stages' feeds on and off while the reference keeps its IREF
.subckt pa_switch EN IREF FEED REP VCC GND

* weak pull-down, so an open EN is standby; about 5 uA from the EN driver when high
XMpd EN VCC GND GND sg13_lv_nmos w=0.15u l=5u

* EN inverter. It drives about 0.2 pF of switch and clamp gate in about 0.2 ns
XMinp ENB EN VCC VCC sg13_lv_pmos w=2u l=0.13u
XMinn ENB EN GND GND sg13_lv_nmos w=1u l=0.13u

* Series switch from the reference's bus to the feeds, 2 um of width for each of the 42
* stage emitters. It carries only the stages' base current (0.05 to 0.3 mA) with about
* 58 ohm on at slow_cold (a DC run of the switch alone), a few mV. Eight fingers of 10.5 um have the on-resistance of 42 fingers of 2 um
* within 3 %, and the extraction gives one device a finger, which every transient pays for.
* Its n-well stays on VCC, above both ends in every state
XMsw FEED ENB IREF VCC sg13_lv_pmos w=84u l=0.13u ng=8

* replica of the switch at 1/42 of its width for the reference's one emitter, always on, in
* series with Rref: it carries the reference's base current, 1/42 of the stages', and so
* drops what the switch drops
XMrep REP GND IREF VCC sg13_lv_pmos w=2u l=0.13u

* feed clamp: holds the stages' bases at ground in standby and pulls Cbus down at turn-off.
* 8 um takes the output 30 dB down within 0.34 to 0.72 ns of the EN fall (wakeup testbench)
XMcl FEED ENB GND GND sg13_lv_nmos w=8u l=0.13u ng=2

.ends pa_switch
