# kreadcolumn design notes

Each design failure met while building the channel is kept here with its cause and fix.
Figures name the run that made them. Unless marked otherwise they come from schematic
simulations: plain ngspice decks written while designing a block, or `signoff sim` runs of the
project's benches.

## 1. Pixel side and drivers

**1.1 Driver inputs shorted to their outputs.** The first driver run drew 5.8 mA and made no
edges. SPICE node names ignore case, so a logic input named cs0 and a switch line named CS0
were one node. The logic-level inputs of the drivers and the channel now carry the prefix lv_.

**1.2 The over-range clamp cannot reach 1.4 V within its leakage limit.** The clamp is an hv
NMOS from VDDA to the pixel node with its gate on VAB, a fixed fraction of VDDA. Holding
1.28 uA (2 Me- over 250 ns) at slow_cold while leaking at most 0.27 pA (10 e- in 6 us) at a
full-scale node at fast_hot spans about 6.7 decades at 60 to 70 mV per decade, plus the spread
of the clamp's threshold. That is about 0.5 V more than VAB = 0.69 VDDA allows. VAB was set
to 0.69 VDDA with a 4/1 device. The node then holds at 1.09 V at slow_cold with 2 Me- instead
of 1.4 V, and the column stays at 0.12 V or more with the sink at 70 % of its current (plain
ngspice runs of the pixel with a sink and ideal VRST and VAB sources, 200 ke- and 2 Me-). A
VAB that follows an hv NMOS threshold, from a replica in the bias cell, would restore the
1.4 V level and is listed as an open item.

**1.3 Diode clamp rejected.** A dpantenna clamp from VAB takes its current from the ladder
(20 pixels at 1.3 uA is more than the 20 uA ladder), and ngspice gave it a leak of about 1 pA
at 0.3 V of reverse bias in every bench.

**1.4 Pixel node too large after the clamp was added.** The 4/1 clamp added 2.5 fF and the
node read 31 fF, so the MIM went from 4.07 um to 3.92 um square (29.2 fF at tt).

**1.5 Clock buffers oversized.** At 8/3 um they gave 0.23 ns edges and needless switch
charge kick. They were cut to 1.2/0.45 um, which gives 0.9 to 1.1 ns at slow_cold.

**1.6 First VBNC stand-in out of contract.** A 0.5/1 diode put the sink's mirror drain at
0.33 V. The bias must keep the mirror drain at or above about 0.2 V at slow_cold, because the
mirror loses about 5 % more current at 0.165 V.
