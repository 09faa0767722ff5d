* Written by tools/guesses.tcl (make guesses) from bench/operating_point.sp at tt, slow_cold and fast_hot.
.nodeset v(amplifier_bias)={0.8536+1.5125*(vdd-1.2)+0.4594*(vdd-1.2)*(vdd-1.2)}
+ v(comparator_bias)={0.7253+1.3192*(vdd-1.2)+0.1422*(vdd-1.2)*(vdd-1.2)}
+ v(data)=0.0000
+ v(det_amplifier)={0.2201-0.6195*(vdd-1.2)-0.3036*(vdd-1.2)*(vdd-1.2)}
+ v(det_detector)={0.2201-0.6195*(vdd-1.2)-0.3036*(vdd-1.2)*(vdd-1.2)}
+ v(detector_bias)={0.7254+1.3201*(vdd-1.2)+0.1460*(vdd-1.2)*(vdd-1.2)}
+ v(fb)={0.4519-0.0073*(vdd-1.2)+0.6137*(vdd-1.2)*(vdd-1.2)}
+ v(ibias_amp)={0.8536+1.5125*(vdd-1.2)+0.4594*(vdd-1.2)*(vdd-1.2)}
+ v(ibias_cmp)={0.7253+1.3192*(vdd-1.2)+0.1422*(vdd-1.2)*(vdd-1.2)}
+ v(ibias_det)={0.7254+1.3201*(vdd-1.2)+0.1460*(vdd-1.2)*(vdd-1.2)}
+ v(out)={0.4519-0.0073*(vdd-1.2)+0.6137*(vdd-1.2)*(vdd-1.2)}
+ v(rep)={0.2201-0.6195*(vdd-1.2)-0.3036*(vdd-1.2)*(vdd-1.2)}
+ v(rst)=0.0000
+ v(vref)={0.4515-0.0102*(vdd-1.2)+0.6126*(vdd-1.2)*(vdd-1.2)}
+ v(xamplifier.drain_minus)={0.4399-0.0051*(vdd-1.2)+0.5246*(vdd-1.2)*(vdd-1.2)}
+ v(xamplifier.drain_plus)={0.4410+0.0023*(vdd-1.2)+0.5303*(vdd-1.2)*(vdd-1.2)}
+ v(xamplifier.inn)={0.5277-0.3949*(vdd-1.2)+0.5605*(vdd-1.2)*(vdd-1.2)}
+ v(xamplifier.inp)={0.5273-0.3970*(vdd-1.2)+0.5601*(vdd-1.2)*(vdd-1.2)}
+ v(xamplifier.middle_minus_1)={0.5200-0.3870*(vdd-1.2)+0.6464*(vdd-1.2)*(vdd-1.2)}
+ v(xamplifier.middle_minus_2)={0.5098-0.3709*(vdd-1.2)+0.7876*(vdd-1.2)*(vdd-1.2)}
+ v(xamplifier.middle_minus_3)={0.4941-0.3325*(vdd-1.2)+1.0513*(vdd-1.2)*(vdd-1.2)}
+ v(xamplifier.middle_plus_1)={0.5197-0.3892*(vdd-1.2)+0.6451*(vdd-1.2)*(vdd-1.2)}
+ v(xamplifier.middle_plus_2)={0.5095-0.3733*(vdd-1.2)+0.7851*(vdd-1.2)*(vdd-1.2)}
+ v(xamplifier.middle_plus_3)={0.4938-0.3352*(vdd-1.2)+1.0474*(vdd-1.2)*(vdd-1.2)}
+ v(xamplifier.mirror)={0.6485+1.1671*(vdd-1.2)-0.0232*(vdd-1.2)*(vdd-1.2)}
+ v(xamplifier.split_minus)={0.2097+0.3412*(vdd-1.2)+0.6776*(vdd-1.2)*(vdd-1.2)}
+ v(xamplifier.split_mirror)={0.2145+0.3702*(vdd-1.2)+0.6780*(vdd-1.2)*(vdd-1.2)}
+ v(xamplifier.split_out)={0.2106+0.3460*(vdd-1.2)+0.6847*(vdd-1.2)*(vdd-1.2)}
+ v(xamplifier.split_plus)={0.2103+0.3460*(vdd-1.2)+0.6823*(vdd-1.2)*(vdd-1.2)}
+ v(xamplifier.switch_gate)={1.2000+1.0000*(vdd-1.2)-0.0000*(vdd-1.2)*(vdd-1.2)}
+ v(xamplifier.tail)={0.8632-0.9054*(vdd-1.2)+0.0751*(vdd-1.2)*(vdd-1.2)}
+ v(xbias.bias_n)={0.1789-0.4162*(vdd-1.2)-0.3043*(vdd-1.2)*(vdd-1.2)}
+ v(xbias.bias_p)={0.7923+1.4504*(vdd-1.2)+0.3095*(vdd-1.2)*(vdd-1.2)}
+ v(xbias.degenerate)={0.0705+0.0945*(vdd-1.2)+0.1566*(vdd-1.2)*(vdd-1.2)}
+ v(xbias.detect)={0.0000+0.0014*(vdd-1.2)+0.0092*(vdd-1.2)*(vdd-1.2)}
+ v(xbias.release)={1.2000+0.9991*(vdd-1.2)-0.0067*(vdd-1.2)*(vdd-1.2)}
+ v(xbias.resistor_1)={0.0616+0.0826*(vdd-1.2)+0.1371*(vdd-1.2)*(vdd-1.2)}
+ v(xbias.resistor_2)={0.0528+0.0708*(vdd-1.2)+0.1175*(vdd-1.2)*(vdd-1.2)}
+ v(xbias.resistor_3)={0.0440+0.0590*(vdd-1.2)+0.0979*(vdd-1.2)*(vdd-1.2)}
+ v(xbias.resistor_4)={0.0352+0.0472*(vdd-1.2)+0.0783*(vdd-1.2)*(vdd-1.2)}
+ v(xbias.resistor_5)={0.0264+0.0354*(vdd-1.2)+0.0587*(vdd-1.2)*(vdd-1.2)}
+ v(xbias.resistor_6)={0.0176+0.0236*(vdd-1.2)+0.0392*(vdd-1.2)*(vdd-1.2)}
+ v(xbias.resistor_7)={0.0088+0.0118*(vdd-1.2)+0.0196*(vdd-1.2)*(vdd-1.2)}
+ v(xbias.start)={1.1999+0.9818*(vdd-1.2)-0.1467*(vdd-1.2)*(vdd-1.2)}
+ v(xbias.timer)={1.1996+0.9963*(vdd-1.2)-0.0147*(vdd-1.2)*(vdd-1.2)}
+ v(xcomparator.drain_in)={0.3311-0.2031*(vdd-1.2)+0.1685*(vdd-1.2)*(vdd-1.2)}
+ v(xcomparator.drain_ref)={0.0545+0.1000*(vdd-1.2)+0.2492*(vdd-1.2)*(vdd-1.2)}
+ v(xcomparator.held)={1.1989+0.8995*(vdd-1.2)-0.7691*(vdd-1.2)*(vdd-1.2)}
+ v(xcomparator.hold)={1.2000+1.0000*(vdd-1.2)-0.0001*(vdd-1.2)*(vdd-1.2)}
+ v(xcomparator.hysteresis_in)={0.3311-0.2031*(vdd-1.2)+0.1689*(vdd-1.2)*(vdd-1.2)}
+ v(xcomparator.hysteresis_ref)={0.6663-0.7074*(vdd-1.2)-0.2367*(vdd-1.2)*(vdd-1.2)}
+ v(xcomparator.inject_source)={0.8583+1.4110*(vdd-1.2)+0.8797*(vdd-1.2)*(vdd-1.2)}
+ v(xcomparator.release_a)={1.1995+0.9518*(vdd-1.2)-0.3671*(vdd-1.2)*(vdd-1.2)}
+ v(xcomparator.second)={1.1989+0.9041*(vdd-1.2)-0.7308*(vdd-1.2)*(vdd-1.2)}
+ v(xcomparator.strong)={0.0014+0.0049*(vdd-1.2)+0.0031*(vdd-1.2)*(vdd-1.2)}
+ v(xcomparator.strong_diode)={0.1340-0.5641*(vdd-1.2)-0.2858*(vdd-1.2)*(vdd-1.2)}
+ v(xcomparator.strong_tail)={0.6455-0.6828*(vdd-1.2)-0.1861*(vdd-1.2)*(vdd-1.2)}
+ v(xcomparator.strong_tail_a)={1.1806+0.9642*(vdd-1.2)-0.0606*(vdd-1.2)*(vdd-1.2)}
+ v(xcomparator.strong_tail_b)={1.1565+0.9212*(vdd-1.2)-0.1329*(vdd-1.2)*(vdd-1.2)}
+ v(xcomparator.strong_tail_c)={1.1224+0.8633*(vdd-1.2)-0.2304*(vdd-1.2)*(vdd-1.2)}
+ v(xcomparator.tail)={0.6664-0.7008*(vdd-1.2)-0.1868*(vdd-1.2)*(vdd-1.2)}
+ v(xdetector.sense_replica)={0.2201-0.6195*(vdd-1.2)-0.3036*(vdd-1.2)*(vdd-1.2)}
+ v(xdetector.sense_signal)={0.2201-0.6195*(vdd-1.2)-0.3036*(vdd-1.2)*(vdd-1.2)}
