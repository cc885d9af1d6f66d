* ------------------------------------------------------------------------------------------
* frame_pattern.spice  charge pattern of the frame benches
* ------------------------------------------------------------------------------------------
* Full scale is followed by a small charge in the next column, so Cf reset residue shows up.
* The frame's sample lines repeat these charges in the same order.

.subckt frame_pattern E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15
+ ED0 ED1 ED2 ED3 VSS ton=1u tw=100n
xase0  E0  VSS ase electrons=60000 ton={ton} tw={tw}
xase1  E1  VSS ase electrons=0     ton={ton} tw={tw}
xase2  E2  VSS ase electrons=28000 ton={ton} tw={tw}
xase3  E3  VSS ase electrons=44000 ton={ton} tw={tw}
xase4  E4  VSS ase electrons=8000  ton={ton} tw={tw}
xase5  E5  VSS ase electrons=52000 ton={ton} tw={tw}
xase6  E6  VSS ase electrons=20000 ton={ton} tw={tw}
xase7  E7  VSS ase electrons=36000 ton={ton} tw={tw}
xase8  E8  VSS ase electrons=56000 ton={ton} tw={tw}
xase9  E9  VSS ase electrons=4000  ton={ton} tw={tw}
xase10 E10 VSS ase electrons=40000 ton={ton} tw={tw}
xase11 E11 VSS ase electrons=12000 ton={ton} tw={tw}
xase12 E12 VSS ase electrons=24000 ton={ton} tw={tw}
xase13 E13 VSS ase electrons=48000 ton={ton} tw={tw}
xase14 E14 VSS ase electrons=16000 ton={ton} tw={tw}
xase15 E15 VSS ase electrons=32000 ton={ton} tw={tw}
xdark0 ED0 VSS ase units=4
xdark1 ED1 VSS ase units=4
xdark2 ED2 VSS ase units=4
xdark3 ED3 VSS ase units=4
.ends frame_pattern
