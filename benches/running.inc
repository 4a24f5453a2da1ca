* running state, for decks that start from an operating point
* a DC solution can hold every latch in either state, so these guesses pick the running one
.nodeset v(xdut.xen.vgood)={vdd} v(xdut.xen.vbad)=0 v(xdut.xref.sel)={refsel * vdd}
.nodeset v(xdut.xref.trip)={vdd} v(xdut.xref.handoff)={vdd} v(xdut.ssdone)={vdd}

* idle digital inverter
* in the kit's HSPICE mode every point of a dc sweep starts afresh unless the circuit holds an
* event-driven instance, and with the reference's latches some points then fell into a wrong state
aidle idle_in idle_out idle
.model idle d_inverter
