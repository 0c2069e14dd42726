* link_load: the die-to-die link's forwarded-clock load (specification, "Additions"): bump, ESD and
* receiver as 250 fF from each side to ground, and the receiver's 100 ohm differential termination.
* Ideal elements on purpose: this is the link's load, not a Keelo block.
.subckt link_load P N
CP P 0 250f
CN N 0 250f
RT P N 100
.ends link_load
