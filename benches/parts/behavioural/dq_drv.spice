* behavioural stand-in, bench only
* 40 ohm to the data level when oe, else 60 ohm to mid-supply when odt, else open
.subckt dq_drv din oe odt pad vdd vss
btarget target vss v = v(oe) > 0.6 ? (v(din) > 0.6 ? v(vdd) : 0) : v(vdd)/2
bdrive vss pad i = (v(target) - v(pad)) * (v(oe) > 0.6 ? 1/40 : (v(odt) > 0.6 ? 1/60 : 1e-9))
.ends dq_drv
