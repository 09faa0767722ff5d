* OPERATING POINT GUESSES
* Newton from zero fails at slow_cold: out overshoots, the comparator flips and
* the pseudo-resistors then block. These are the tt operating point, written
* against vdd where a node follows it, and hold at the three corners.
.nodeset v(out)=0.45 v(data)=0 v(det_amplifier)=0.22 v(rep)=0.22 v(vref)=0.45 v(rst)=0
+ v(ibias_det)={vdd-0.475} v(ibias_amp)={vdd-0.35} v(ibias_cmp)={vdd-0.475}
+ v(xbias.bias_n)=0.18 v(xbias.bias_p)={vdd-0.41} v(xbias.degenerate)=0.07
+ v(xbias.start)={vdd} v(xbias.timer)={vdd} v(xbias.detect)=0 v(xbias.release)={vdd}
+ v(xdetector.sense_signal)=0.22 v(xdetector.sense_replica)=0.22
+ v(xamplifier.inn)=0.54 v(xamplifier.inp)=0.54
+ v(xamplifier.middle_minus)=0.52 v(xamplifier.middle_plus)=0.52
+ v(xamplifier.drain_minus)=0.48 v(xamplifier.drain_plus)=0.48 v(xamplifier.mirror)={vdd-0.55}
+ v(xamplifier.split_minus)=0.234 v(xamplifier.split_plus)=0.234
+ v(xamplifier.split_mirror)=0.234 v(xamplifier.split_out)=0.234
+ v(xamplifier.tail)={vdd-0.31} v(xamplifier.switch_gate)={vdd}
+ v(xcomparator.tail)={vdd-0.535} v(xcomparator.drain_in)=0.33 v(xcomparator.drain_ref)=0.058
+ v(xcomparator.second)={vdd} v(xcomparator.hold)={vdd}
