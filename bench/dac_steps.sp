cedtick idac current at each of the 128 trim codes from the settled current of every segment, vi_bias and idac alone
.include ../cells/vi_bias.spice
.include ../cells/idac.spice
.param vdd=1.2 vref=0.4 rvref=100e3

* supplies, vref through its source resistance, pd low
vsupply vdda 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref {rvref}
vpd pd_drive 0 0
rpd pd_drive pd 1k

* trim pins through 1 kOhm, all low for the first operating point
vt0 trims0 0 0
vt1 trims1 0 0
vt2 trims2 0 0
vt3 trims3 0 0
vt4 trims4 0 0
vt5 trims5 0 0
vt6 trims6 0 0
rt0 trims0 trim0 1k
rt1 trims1 trim1 1k
rt2 trims2 trim2 1k
rt3 trims3 trim3 1k
rt4 trims4 trim4 1k
rt5 trims5 trim5 1k
rt6 trims6 trim6 1k

xbias vdda 0 vref pd vbp rdy vi_bias
xdac vdda 0 vbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd iout idac

* steering switch into a ramp held at mid-swing
xswitch iout switch_gate ramp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
rswitch switch_gate 0 1k
vramp ramp 0 0.2

* detector units on the bias line
xdetp detector_p vbp vdda vdda sg13_lv_pmos w=0.5u l=2u m=60 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vdetp detector_p 0 0.4

* the operating point is guided to the running state, because zero current is a valid state as well
.nodeset v(vbp)=0.98 v(xbias.rtop)=0.4 v(xbias.xloop.gain_gate)=0.5 v(xbias.xloop.vgl)=0.95
.csparam high=vdd

.control
set num_threads=1
let unit_off = vector(33)
let unit_on = vector(33)
let zero_scale = vector(1)
let full_scale = vector(1)

* code 0, every bit and segment off
op
let zero_scale[0] = vramp#branch
let unit_off[0] = @n.xdac.xmu0.nsg13_lv_pmos[ids]
let unit_off[1] = @n.xdac.xmu1.nsg13_lv_pmos[ids]
let segment = 1
while segment < 32
  set unit = xsu$&segment
  let unit_off[segment + 1] = @n.xdac.{$unit}.nsg13_lv_pmos[ids]
  let segment = segment + 1
end
destroy $curplot

* code 127, every bit and segment on
let bit = 0
while bit < 7
  alter vt$&bit dc = $&high
  let bit = bit + 1
end
op
let full_scale[0] = vramp#branch
let unit_on[0] = @n.xdac.xmu0.nsg13_lv_pmos[ids]
let unit_on[1] = @n.xdac.xmu1.nsg13_lv_pmos[ids]
let segment = 1
while segment < 32
  set unit = xsu$&segment
  let unit_on[segment + 1] = @n.xdac.{$unit}.nsg13_lv_pmos[ids]
  let segment = segment + 1
end
destroy $curplot

* each code adds the change of its bits and of its first code/4 segments
let change = unit_on - unit_off
let segments_on = vector(32)
let segment = 1
while segment < 32
  let segments_on[segment] = segments_on[segment - 1] + change[segment + 1]
  let segment = segment + 1
end
let current = vector(128)
let code = 0
while code < 128
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let current[code] = zero_scale + bit0*change[0] + bit1*change[1] + segments_on[floor(code/4)]
  let code = code + 1
end

* steps in units of the mean step
let lsb = (current[127] - current[0])/127
let worst_step_lsb = 1e9
let folds = 0
let code = 1
while code < 128
  let step_lsb = (current[code] - current[code - 1])/lsb
  if step_lsb < worst_step_lsb
    let worst_step_lsb = step_lsb
  end
  if step_lsb < 0
    let folds = folds + 1
  end
  let code = code + 1
end

* an operating point that lost the bias gives no steps worth judging, so it counts as a fold at every code
if lsb < 1e-10
  let folds = 127
end

* the sum must close on the output measured at code 127, or some segment does not reach iout
let closure_lsb = (full_scale - current[127])/lsb
let lsb_na = 1e9*lsb
let zero_scale_na = 1e9*zero_scale
let full_scale_na = 1e9*full_scale
print folds worst_step_lsb closure_lsb lsb_na zero_scale_na full_scale_na
.endc
.end
