cedtick core blocks held in power-down, supply current of each block
.include ../cells/cedtick_core.spice

* blocks wired as in cedtick_core, each on a supply of its own, pd high through 1 kOhm
* powered up from zero, as the pd deck is
vbias supply_bias 0 pwl(0 0 10u {vdd})
vdac supply_dac 0 pwl(0 0 10u {vdd})
vtiming supply_timing 0 pwl(0 0 10u {vdd})
vstretch supply_stretch 0 pwl(0 0 10u {vdd})
vload supply_load 0 pwl(0 0 10u {vdd})
vrefs vrefs 0 pwl(0 0 10u {vref})
rrefs vrefs vref {rvref}
vpd pd_source 0 pwl(0 0 10u {vdd})
rpd pd_source pd 1k
vt0 trims0 0 0
vt1 trims1 0 0
vt2 trims2 0 0
vt3 trims3 0 pwl(0 0 10u {vdd})
vt4 trims4 0 pwl(0 0 10u {vdd})
vt5 trims5 0 pwl(0 0 10u {vdd})
vt6 trims6 0 0
rt0 trims0 trim0 1k
rt1 trims1 trim1 1k
rt2 trims2 trim2 1k
rt3 trims3 trim3 1k
rt4 trims4 trim4 1k
rt5 trims5 trim5 1k
rt6 trims6 trim6 1k

xstretch supply_stretch 0 pd pds pd_stretch
xbias supply_bias 0 vref pds vbp rdy vi_bias
xdac supply_dac 0 vbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 pds iout idac
xtiming supply_timing 0 iout vref vbp pds rdy osc cedtick_timing
xload oscb osc supply_load 0 sg13g2_inv_1
cwbp vbp supply_bias 60f
cwrdy rdy 0 10f
cwref vref 0 20f

* currents at the end of a 1 ms transient, once the floating nodes have charged
.save i(vbias) i(vdac) i(vtiming) i(vstretch)
.tran 1u 1m 0 1u
.meas tran ibias avg i(vbias) from=900u to=1m
.meas tran idac avg i(vdac) from=900u to=1m
.meas tran itiming avg i(vtiming) from=900u to=1m
.meas tran istretch avg i(vstretch) from=900u to=1m
.meas tran ipd_bias_na param='-1e9*ibias'
.meas tran ipd_dac_na param='-1e9*idac'
.meas tran ipd_timing_na param='-1e9*itiming'
.meas tran ipd_stretch_na param='-1e9*istretch'
.meas tran ipd_blocks_na param='-1e9*(ibias+idac+itiming+istretch)'
.end
