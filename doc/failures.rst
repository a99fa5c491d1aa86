Design failures
===============

Each note gives what failed, its cause and the fix. The run that showed it is
named where there was one.

Ideal loop: repeated times in the waveform file
-----------------------------------------------

At ngspice's default precision, ``wrdata`` wrote the same time on two lines,
and ``measure::crossings`` stopped because time was not increasing. The
benches and the ideal loop now set ``numdgt=15`` in their ``.spiceinit``.

Ideal loop: edge errors from the analog-to-digital bridge
---------------------------------------------------------

The bridge that turns the ideal oscillator into a digital clock fires at the
first time step after a crossing, so with a 20 ps maximum step the divider
edges were off by up to 20 ps. A 1 fF load on the edge did not help, because
its charge is below ngspice's charge tolerance. The oscillator edge is now
sharpened (tanh with a gain of 30) and loaded with 1 nF, which makes the step
control take short steps on every edge. The edge error is below 1 ps.

Ideal loop: start-up offset of the first reference edge
-------------------------------------------------------

The first reference edge was 9.4 ps ahead of the divider because of the
bridge and divider delays. The first reference edge was moved from 10.25 ns
to 10.26 ns.
