* ------------------------------------------------------------------------------------------
* ase.spice  a-Se photoconductor bench model
* ------------------------------------------------------------------------------------------
* Electrons are collected, so the current leaves the pixel node and the node falls. A charge
* arrives as a pulse of width tw starting at ton, with 1 ns edges; ipulse is set so that the
* pulse carries exactly the given number of electrons.

.subckt ase E VSS electrons=0 ton=1u tw=100n
idark E VSS dc 1p
cse   E VSS 0.2f
xpulse E VSS ase_pulse electrons={electrons} ton={ton} tw={tw}
.ends ase

* one more charge event on a pixel that already has its ase model
.subckt ase_pulse E VSS electrons=0 ton=1u tw=100n
.param qe     = 1.602177e-19
.param ipulse = {electrons*qe/(tw-1n)}
isig E VSS pwl(0 0 {ton} 0 {ton+1n} {ipulse} {ton+tw-1n} {ipulse} {ton+tw} 0)
.ends ase_pulse
