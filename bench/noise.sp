cedtick detector noise at the crossing, period jitter estimate from .noise
.param code=58 ftarget=32768
.csparam ftarget={ftarget}
.csparam vreflevel={vref}
.include ../cells/xdet.spice
.include ../cells/capbank.spice

* KLU gives wrong .noise results, so the sparse solver is chosen
.option sparse

* supplies and vref through its source resistance
vdda vdda 0 {vdd}
vrefs vrefs 0 {vref}
rrefs vrefs vref {rvref}
vpd pd_drive 0 0
rpd pd_drive pd 1k

* trim pins through 1 kOhm
vt0 trims0 0 {vdd*(code-2*floor(code/2))}
vt1 trims1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 trims2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 trims3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 trims4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 trims5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt6 trims6 0 {vdd*floor(code/64)}
rt0 trims0 trim0 1k
rt1 trims1 trim1 1k
rt2 trims2 trim2 1k
rt3 trims3 trim3 1k
rt4 trims4 trim4 1k
rt5 trims5 trim5 1k
rt6 trims6 trim6 1k

* bias, dac and both detectors
* The detectors come from their schematic, because c1 is not a port of the drawn core. The dac feeds c1 without
* the steering switch, and c2 is held clear by a reset switch as in steer.
xbias vdda 0 vref pd vbp rdy vi_bias
xdac vdda 0 vbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd c1 idac
xdet1 vdda 0 c1 vref vbp pd rdy set_n xdet
xdet2 vdda 0 c2 vref vbp pd rdy clr_n xdet
xloads setb set_n vdda 0 sg13g2_inv_1
xloadc clrb clr_n vdda 0 sg13g2_inv_1
xmreset c2 vdda 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcap c1 c2 0 capbank
cwbp vbp vdda 60f
cwrdy rdy 0 10f
cwref vref 0 20f

* c1 held at the crossing
* A ramp has no operating point, so c1 is held by the source that .noise refers the noise to, and the charge
* current flows into it.
vin c1 0 dc {vref} ac 1

* running state
* zero current is an operating point as well, so the running state is suggested as in the loop bench
.param shift={1.2-vdd}
.nodeset v(xbias.rtop)=0.4 v(vbp)={vdd-0.216-0.6*shift} v(xbias.xloop.vgl)={vdd-0.456-0.54*shift} v(xbias.xloop.xd)={vdd-0.204} v(xbias.xloop.xr)={vdd-0.204}
.nodeset v(xbias.xloop.loop_leg)={vdd-0.16} v(xbias.xloop.diode_leg)={vdd-0.16} v(xbias.xloop.gain_gate)={0.425+0.52*shift} v(xbias.xloop.mirror)={0.413+0.42*shift} v(xbias.xloop.tail)={0.619+0.56*shift}
.nodeset v(xbias.xloop.gain_leg)=0.26 v(xbias.xloop.replica_leg)=0.26 v(xbias.xloop.gain_source)=0.06 v(xbias.xloop.xg)=0.383 v(xbias.xloop.xgr)=0.389
.nodeset v(xbias.xloop.kick)={vdd} v(xbias.xloop.start)=0 v(xbias.xloop.wake_gate)={vdd} v(xbias.xloop.ready_q)={vdd} v(xbias.xloop.ready_qn)=0 v(rdy)={vdd} v(xbias.xloop.delay)={vdd} v(xbias.xloop.delay_n)=0

.control
* crossing operating point
* The regenerative stage latches the detector at DC from just below the crossing upward, so an operating point at
* vref lands on the tripped side. The point is taken one step below the trip of a rising sweep. Its operating point
* comes from a transient from zero, in which n1 is released by rdy and rises from below as it does on a ramp, and
* the pair then sits within a few mV of balance. The 200 ns step is the one that converged at all three corners.
let low = vreflevel - 0.03
let high = vreflevel + 0.01
dc vin $&low $&high 0.0005
let trip_level = 0.9*v(vdda)[0]
meas dc trip when v(xdet1.x2)=trip_level fall=1
let point = trip - 0.0005
alter vin dc = $&point
optran 0 0 0 200n 100u 0
op
let crossing_mv = 1e3*(v(c1) - v(vref))
let x2_share = v(xdet1.x2)/v(vdda)
print crossing_mv x2_share
if x2_share < 0.9
  echo "error: the detector tripped at the operating point"
  quit 1
end
noise v(xdet1.n1) vin dec 20 1k 1g
setplot noise1

* band from the oscillation frequency to the unity gain of the first stage
* Noise slower than a period moves successive periods alike and reads as frequency wander, which the SoC's
* recalibration takes out. Above unity gain the first stage no longer amplifies what reaches its input.
let gain = onoise_spectrum/inoise_spectrum
let points = length(frequency)
let total = 0
let unity = 0
let k = 0
while k < points - 1
  if unity = 0
    let f1 = frequency[k]
    let f2 = frequency[k + 1]
    let g1 = gain[k]
    let g2 = gain[k + 1]
    if g2 < 1
      * unity gain between the two points, interpolated in log-log
      let unity = f1*(f2/f1)^(ln(g1)/ln(g1/g2))
      let f2 = unity
    end
    if f1 >= ftarget
      let total = total + 0.5*(inoise_spectrum[k]^2 + inoise_spectrum[k + 1]^2)*(f2 - f1)
    end
  end
  let k = k + 1
end
if unity = 0
  echo "error: the first stage has gain above 1 up to the end of the sweep"
  quit 1
end

* slope of the ramp at the trimmed code
* Taken as 2 vref ftarget, which leaves out the detector delay and so gives the lower slope and the larger jitter.
let slope = 2*vreflevel*ftarget
let density_nv = 1e9*inoise_spectrum[40]
let noise_uv = 1e6*sqrt(total)
let unity_mhz = 1e-6*unity
let gain_db = db(gain[0])
let crossing_ns = 1e9*sqrt(total)/slope
let jitter_ns = sqrt(2)*crossing_ns
let jitter_ppm = 1e6*jitter_ns*1e-9*ftarget
print density_nv noise_uv unity_mhz gain_db crossing_ns jitter_ns jitter_ppm
rusage all
quit
.endc
.end
