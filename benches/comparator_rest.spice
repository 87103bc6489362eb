* ==============================================================================
* comparator_rest.spice    comparator's latch state at the first point
* ==============================================================================

* The comparator's SR latch holds either state between decisions.  Without
* noise an operating point can leave it balanced between the two, where it
* draws up to 100 uA and can snap over later in a transient, so the state
* with CMP low is set for the transients' first point and hinted to the
* operating points.  A deck that starts unpowered leaves this out, because
* the held node would discharge into the rails at the first step.
.ic      v(xdut.xcmp.q)=0 v(xdut.xcmp.qb)={vdd}
.nodeset v(xdut.xcmp.q)=0 v(xdut.xcmp.qb)={vdd}
