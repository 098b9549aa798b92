cedtick idac settled current code by code over the 128 trim codes, vi_bias and idac alone
.include ../cells/vi_bias.spice
.include ../cells/idac.spice
.param vdd=1.2 vref=0.4 rvref=100e3

* supplies, vref through its source resistance, pd low
vsupply vdda 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref {rvref}
vpd pd_drive 0 0
rpd pd_drive pd 1k

* trim pins through 1 kOhm, set code by code below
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
let current = vector(128)
let unit_off = vector(33)
let unit_on = vector(33)

* one operating point a code, the trim pins at 0 or vdd
let code = 0
while code < 128
  let bits = code
  let bit = 0
  while bit < 7
    let level = high*(bits - 2*floor(bits/2))
    alter vt$&bit dc = $&level
    let bits = floor(bits/2)
    let bit = bit + 1
  end
  op
  let current[code] = vramp#branch

  * unit currents at codes 0 and 127 for the sum that dac_steps uses
  if code = 0
    let unit_off[0] = @n.xdac.xmu0.nsg13_lv_pmos[ids]
    let unit_off[1] = @n.xdac.xmu1.nsg13_lv_pmos[ids]
    let segment = 1
    while segment < 32
      set unit = xsu$&segment
      let unit_off[segment + 1] = @n.xdac.{$unit}.nsg13_lv_pmos[ids]
      let segment = segment + 1
    end
  end
  if code = 127
    let unit_on[0] = @n.xdac.xmu0.nsg13_lv_pmos[ids]
    let unit_on[1] = @n.xdac.xmu1.nsg13_lv_pmos[ids]
    let segment = 1
    while segment < 32
      set unit = xsu$&segment
      let unit_on[segment + 1] = @n.xdac.{$unit}.nsg13_lv_pmos[ids]
      let segment = segment + 1
    end
  end
  destroy $curplot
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

* the same codes summed from the unit currents, as dac_steps does, against the code-by-code currents
let change = unit_on - unit_off
let segments_on = vector(32)
let segment = 1
while segment < 32
  let segments_on[segment] = segments_on[segment - 1] + change[segment + 1]
  let segment = segment + 1
end
let sum_error_lsb = 0
let code = 0
while code < 128
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let summed = current[0] + bit0*change[0] + bit1*change[1] + segments_on[floor(code/4)]
  let error_lsb = abs(summed - current[code])/lsb
  if error_lsb > sum_error_lsb
    let sum_error_lsb = error_lsb
  end
  let code = code + 1
end
let lsb_na = 1e9*lsb
let zero_scale_na = 1e9*current[0]
let full_scale_na = 1e9*current[127]
print folds worst_step_lsb sum_error_lsb lsb_na zero_scale_na full_scale_na
.endc
.end
