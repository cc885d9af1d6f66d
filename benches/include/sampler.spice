* ------------------------------------------------------------------------------------------
* sampler.spice  next-stage ADC sampler load, 1 pF of cap_cmim
* ------------------------------------------------------------------------------------------
* Ten 100 fF units (8.1 um square, 1.5 fF/um2 plus edge) make 1 pF at the typical corner.

.subckt sampler IN VSS
xunit0 IN VSS cap_cmim w=8.1u l=8.1u
xunit1 IN VSS cap_cmim w=8.1u l=8.1u
xunit2 IN VSS cap_cmim w=8.1u l=8.1u
xunit3 IN VSS cap_cmim w=8.1u l=8.1u
xunit4 IN VSS cap_cmim w=8.1u l=8.1u
xunit5 IN VSS cap_cmim w=8.1u l=8.1u
xunit6 IN VSS cap_cmim w=8.1u l=8.1u
xunit7 IN VSS cap_cmim w=8.1u l=8.1u
xunit8 IN VSS cap_cmim w=8.1u l=8.1u
xunit9 IN VSS cap_cmim w=8.1u l=8.1u
.ends sampler
