* tian_known: loop gain 100 / ((1 + s/1k)(1 + s/100k)), phase margin 52.56 deg at 78.6 kHz
* -----------------------------------------------------------------------------
* tian_known.sp  a loop of known gain behind Tian's probe
* -----------------------------------------------------------------------------

.param probe_v=1 probe_i=0

* -----------------------------------------------------------------------------
* Two buffered poles with real output resistances
* -----------------------------------------------------------------------------

E1      e1 0 sns 0 -100
R1      e1 p1 1k
C1      p1 0 {1 / (2 * 3.14159265 * 1k * 1k)}
E2      e2 0 p1 0 1
R2      e2 drv 1k
C2      drv 0 {1 / (2 * 3.14159265 * 1k * 100k)}
Rin     sns 0 1meg

* -----------------------------------------------------------------------------
* Probe, as in the regulator's loop bench
* -----------------------------------------------------------------------------

Vprobe  drv sns dc 0 ac {probe_v}
Iprobe  0 sns dc 0 ac {probe_i}

.control
ac dec 40 10 100meg
wrdata loop_voltage.txt v(drv) i(vprobe)
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 40 10 100meg
wrdata loop_current.txt v(drv) i(vprobe)
.endc
.end
