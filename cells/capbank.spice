.subckt capbank c1 c2 vss
* common-centroid 4 x 4 array, c1 and c2 in abba / baab rows
* unit 16.55 um square is 413.5 fF, eight units a side give 3.31 pF for a 95 nA ramp to vref in 14 us
xc1a c1 vss cap_cmim w=16.55u l=16.55u
xc1b c1 vss cap_cmim w=16.55u l=16.55u
xc1c c1 vss cap_cmim w=16.55u l=16.55u
xc1d c1 vss cap_cmim w=16.55u l=16.55u
xc1e c1 vss cap_cmim w=16.55u l=16.55u
xc1f c1 vss cap_cmim w=16.55u l=16.55u
xc1g c1 vss cap_cmim w=16.55u l=16.55u
xc1h c1 vss cap_cmim w=16.55u l=16.55u
xc2a c2 vss cap_cmim w=16.55u l=16.55u
xc2b c2 vss cap_cmim w=16.55u l=16.55u
xc2c c2 vss cap_cmim w=16.55u l=16.55u
xc2d c2 vss cap_cmim w=16.55u l=16.55u
xc2e c2 vss cap_cmim w=16.55u l=16.55u
xc2f c2 vss cap_cmim w=16.55u l=16.55u
xc2g c2 vss cap_cmim w=16.55u l=16.55u
xc2h c2 vss cap_cmim w=16.55u l=16.55u
.ends
