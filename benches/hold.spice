* Operating point of the channel

* The servo node S of the reset integrates pA currents and has no DC conductance of
* its own, so the DC problem has an infinite loop gain and Newton has no basin. The bench
* ties S through 1 Tohm (noiseless) to nodeset_s, the settled S of the nearest corner from
* build/nodeset/channel.spice. This gives the servo a DC loop gain of about 130, which
* Newton solves in about 60 iterations from the nodeset; the tie carries below 1 pA and
* moves S by under 1 mV at other codes and dark currents, and nothing else measurably.
* In .ac and .noise the tie is far above the 6 pF of C_LC (26 Gohm at 1 Hz). In a
* transient a switch opens the tie at t_release, after which the servo runs free.
* Every deck sets nodeset_temp to its temperature and resets, so that the card picks
* the corner's starting values.
.param t_release=0.5u
vhold_s hold_s_level 0 {nodeset_s}
rhold_s hold_s_level hold_s_feed 1e12 noisy=0
vhold_s_control hold_s_control 0 pwl(0 1 {t_release} 1 {t_release+1n} 0)
swhold_s hold_s_feed xdut.xchannel.xreset.s hold_s_control 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e16
