* ------------------------------------------------------------------------------------------
* ase.spice  a-Se photoconductor bench model
* ------------------------------------------------------------------------------------------
* Electrons are collected, so the current leaves the pixel node and the node falls. A charge
* arrives as a pulse of width tw starting at ton, with 1 ns edges; ipulse is set so that the
* pulse carries exactly the given number of electrons. A dark pixel's electrode covers four
* pixel units (units=4), so its dark current and a-Se capacitance are four times a pixel's.

.subckt ase E VSS electrons=0 ton=1u tw=100n units=1
idark E VSS dc {units*1p}
cse   E VSS {units*0.2f}
xpulse E VSS ase_pulse electrons={electrons} ton={ton} tw={tw}
.ends ase

* one more charge event on a pixel that already has its ase model
.subckt ase_pulse E VSS electrons=0 ton=1u tw=100n
.param qe     = 1.602177e-19
.param ipulse = {electrons*qe/(tw-1n)}
isig E VSS pwl(0 0 {ton} 0 {ton+1n} {ipulse} {ton+tw-1n} {ipulse} {ton+tw} 0)
.ends ase_pulse
