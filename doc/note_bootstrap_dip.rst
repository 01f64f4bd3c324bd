Bootstrap capacitor dip at turn-on
==================================

When ON rises, Mtop moves charge from the top of Cboot onto the switch gate before Minput has connected the bottom plate to IN. In the first cut the bottom plate floated in that moment and was pushed to -0.55 V at ff, -40 C, 1.98 V. That put 2.5 V across the gate and source of Mstart and forward-biased the bottom-plate junctions.

Mclamp (1 um, gate on ON) was then added to connect the bottom plate to IN as soon as ON rose. It cut the dip to -0.26 V, but it lifted the bottom plate, and with it the top plate, before Mtop had joined the top plate to the gate. Mtop, Mcharge and Mpullup then saw 2.27 V (doc/note_bootstrap_stress.rst).

Mclamp is now removed. Mkeep holds the bottom plate at VSS until guard, which follows the gate, clears its gate node, so the bottom plate supplies the gate charge from VSS instead of floating. With Mtop at 5 um the dip is -44 mV at ff, -40 C, 1.98 V in the stress bench.
