# Buffer pfet current moved 2:1 over the corners

With the pfet mirror at l = 0.15 um, the buffer drew 35 uA at ss_cold,
53 uA at tt and 69 uA at ff_cold from a 10 uA reference.

Cause. The reference diode sits at its own Vsg (up to 1.4 V at ss_cold)
and the buffer pfet at vdd minus the buffer output (0.72 to 1.15 V), and
a 0.15 um pfet changes its current strongly with Vds.

Fix. Both mirror devices at l = 0.5 um. The buffer pfet current is then
42 to 48 uA over the five corners.
