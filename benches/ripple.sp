ripple: both sensors under 100 mv of supply ripple at fripple
.include ip/caution_therm.sp
.include ip/caution_therm_plain.sp
.include benches/params.sp

* averaging window: an even number of periods and at least 1 us, so each half holds whole periods
* at every frequency (1 us alone splits 2.5 periods a half at 5 mhz); the rounding margin keeps
* 1 us exactly at 10 mhz and above where f * 1 us is even
* settle: 6 / (2 pi ugf) of the slow corner is 3.3 us, with 286 khz from loop_stability, and
* 3.6 us keeps a margin for the drawn core
* baseline: ten periods, at least 0.1 us and at most the window, because the sensor sits at its
* operating point until the ripple starts and each step of it costs as much as a step with ripple
.param t_window={2 / fripple * max(1, floor(fripple * 1u / 2 + 0.999))}
.param t_quiet={min(t_window, max(0.1u, 10 / fripple))}
.param t_settle=3.6u
.csparam t_quiet={t_quiet}
.csparam t_settle={t_settle}
.csparam t_window={t_window}
.csparam fripple={fripple}

* one source, a 10 ohm feed to each sensor
vsup SUP 0 dc {vdd} sin({vdd} 0.1 {fripple} {t_quiet})
rsup SUP VDD 10
rsupp SUP VDDP 10

* filtered sensor at code 16
ven ENS 0 {vdd}
ren ENS EN 1k
renp ENS ENP 1k
vhi HI 0 {vdd}
rt4 HI TRIM4 1k
rt4p HI TRIM4P 1k
rlo0 TRIM3 0 1k
rlo1 TRIM2 0 1k
rlo2 TRIM1 0 1k
rlo3 TRIM0 0 1k
rlo4 TRIM3P 0 1k
rlo5 TRIM2P 0 1k
rlo6 TRIM1P 0 1k
rlo7 TRIM0P 0 1k
xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VPTAT IBIAS caution_therm
xcload VPTAT 0 cap_cmim w=36.5u l=36.5u
xadc IBIAS IBIAS 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* plain sensor, no gate-source filters
xplain VDDP 0 ENP TRIM4P TRIM3P TRIM2P TRIM1P TRIM0P VPTAT_PLAIN IBIAS_PLAIN caution_therm_plain
xcloadp VPTAT_PLAIN 0 cap_cmim w=36.5u l=36.5u
xadcp IBIAS_PLAIN IBIAS_PLAIN 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start of the operating point search, near the normal state of both sensors at every corner
.nodeset v(xdut.xcore.va)=0.67 v(xdut.xcore.vb)=0.67 v(xdut.xcore.qb)=0.60 v(xdut.pgate)={vdd-1.21}
.nodeset v(xdut.ctrl)={vdd-1.21} v(xdut.pcas)={vdd-2.0} v(xdut.bota)=1.2 v(xdut.tail)=1.3 v(vptat)=1.2
* none on the plain core's junction nets (its inn and inp ports): with them klu's gmin and source
* stepping failed at tt, 3.0 v
.nodeset v(xplain.xcore.qb)=0.60 v(xplain.ctrl)={vdd-1.21}
.nodeset v(xplain.pcas)={vdd-2.0} v(xplain.bota)=1.2 v(xplain.tail)=1.3 v(vptat_plain)=1.2

.options savecurrents=0
.control
save v(vptat) v(vptat_plain)
let step = 1 / (25 * fripple)
let stop = t_quiet + t_settle + t_window + step
* with both sensors gmin and source stepping failed to find the operating point at tt, so the
* nodesets above start them near it; should they still fail, a 20 us transient at the supply's
* dc level finds it, in steps of 20 ns, as npn13G2 near zero current stopped 50 ns steps at tt
optran 1 1 1 20n 20u 0
* klu at -40 c: there sparse spent 106 s of a 192 s run factoring the matrix and klu 6.5 s, with
* vptat of both sensors within 0.01 uv; at 27 and 125 c klu's operating point search ends in nan
* on the extracted core, and sparse is fast enough (doc/run_time.md)
if $temp lt -20
  option klu
end
tran $&step $&stop 0 $&step

* every window spans whole periods between samples of an even grid, so the second half
* starts one step after the first ends and the run is one step longer
linearize v(vptat) v(vptat_plain)
let grid = 1 / (25 * fripple)
let start = t_quiet + t_settle
let half = start + t_window / 2
let mark = (time lt t_quiet + grid / 2) + 2 * (time ge start - grid / 2) * (time lt half + grid / 2) + 3 * (time ge half + grid / 2)
wrdata ripple.txt v(vptat) v(vptat_plain) mark
.endc
.end
