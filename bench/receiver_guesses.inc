* Written by tools/guesses.tcl (make guesses) from bench/operating_point.sp at tt, slow_cold and fast_hot.
.nodeset v(data)=0.0000
+ v(xdut.det)={0.2201-0.6195*(vdd-1.2)-0.3036*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.ibias_amp)={0.8536+1.5125*(vdd-1.2)+0.4594*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.ibias_cmp)={0.7252+1.3188*(vdd-1.2)+0.1408*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.ibias_det)={0.7254+1.3201*(vdd-1.2)+0.1460*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.out)={0.4519-0.0072*(vdd-1.2)+0.6130*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.rep)={0.2201-0.6195*(vdd-1.2)-0.3036*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.rst)=0.0000
+ v(xdut.vref)={0.4515-0.0103*(vdd-1.2)+0.6124*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xamplifier.drain_minus)={0.4399-0.0051*(vdd-1.2)+0.5245*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xamplifier.drain_plus)={0.4410+0.0023*(vdd-1.2)+0.5302*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xamplifier.inn)={0.5277-0.3951*(vdd-1.2)+0.5592*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xamplifier.inp)={0.5274-0.3972*(vdd-1.2)+0.5588*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xamplifier.middle_minus_1)={0.5200-0.3872*(vdd-1.2)+0.6452*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xamplifier.middle_minus_2)={0.5099-0.3711*(vdd-1.2)+0.7865*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xamplifier.middle_minus_3)={0.4941-0.3328*(vdd-1.2)+1.0505*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xamplifier.middle_plus_1)={0.5197-0.3894*(vdd-1.2)+0.6438*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xamplifier.middle_plus_2)={0.5096-0.3735*(vdd-1.2)+0.7839*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xamplifier.middle_plus_3)={0.4938-0.3354*(vdd-1.2)+1.0465*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xamplifier.mirror)={0.6485+1.1671*(vdd-1.2)-0.0231*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xamplifier.split_minus)={0.2097+0.3412*(vdd-1.2)+0.6775*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xamplifier.split_mirror)={0.2145+0.3702*(vdd-1.2)+0.6780*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xamplifier.split_out)={0.2106+0.3460*(vdd-1.2)+0.6846*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xamplifier.split_plus)={0.2103+0.3460*(vdd-1.2)+0.6823*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xamplifier.switch_gate)={1.2000+1.0000*(vdd-1.2)-0.0000*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xamplifier.tail)={0.8632-0.9056*(vdd-1.2)+0.0737*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xbias.bias_n)={0.1789-0.4162*(vdd-1.2)-0.3043*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xbias.bias_p)={0.7923+1.4504*(vdd-1.2)+0.3095*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xbias.degenerate)={0.0705+0.0945*(vdd-1.2)+0.1566*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xbias.detect)={0.0000+0.0014*(vdd-1.2)+0.0092*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xbias.release)={1.2000+0.9991*(vdd-1.2)-0.0067*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xbias.resistor_1)={0.0616+0.0826*(vdd-1.2)+0.1371*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xbias.resistor_2)={0.0528+0.0708*(vdd-1.2)+0.1175*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xbias.resistor_3)={0.0440+0.0590*(vdd-1.2)+0.0979*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xbias.resistor_4)={0.0352+0.0472*(vdd-1.2)+0.0783*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xbias.resistor_5)={0.0264+0.0354*(vdd-1.2)+0.0587*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xbias.resistor_6)={0.0176+0.0236*(vdd-1.2)+0.0392*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xbias.resistor_7)={0.0088+0.0118*(vdd-1.2)+0.0196*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xbias.start)={1.1999+0.9818*(vdd-1.2)-0.1467*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xbias.timer)={1.1996+0.9963*(vdd-1.2)-0.0147*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xcomparator.drain_in)={0.3312-0.2034*(vdd-1.2)+0.1656*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xcomparator.drain_ref)={0.0545+0.1008*(vdd-1.2)+0.2518*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xcomparator.hold)={1.2000+1.0000*(vdd-1.2)-0.0001*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xcomparator.hysteresis_in)={0.3312-0.2034*(vdd-1.2)+0.1660*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xcomparator.hysteresis_ref)={0.6664-0.7071*(vdd-1.2)-0.2365*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xcomparator.second)={1.1989+0.9038*(vdd-1.2)-0.7333*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xcomparator.slice0_in)={0.6664-0.7006*(vdd-1.2)-0.1870*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xcomparator.slice0_ref)={0.0546+0.1008*(vdd-1.2)+0.2520*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xcomparator.slice1_in)={0.6664-0.7006*(vdd-1.2)-0.1869*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xcomparator.slice1_ref)={0.0546+0.1008*(vdd-1.2)+0.2521*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xcomparator.slice2_in)={0.3312-0.2034*(vdd-1.2)+0.1665*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xcomparator.slice2_ref)={0.6664-0.7032*(vdd-1.2)-0.2067*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xcomparator.tail)={0.6664-0.7006*(vdd-1.2)-0.1869*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xcomparator.trim0_inverted)={1.2000+0.9997*(vdd-1.2)-0.0019*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xcomparator.trim1_inverted)={1.2000+0.9997*(vdd-1.2)-0.0019*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xcomparator.trim2_inverted)=0.0000
+ v(xdut.xdetector.sense_replica)={0.2201-0.6195*(vdd-1.2)-0.3036*(vdd-1.2)*(vdd-1.2)}
+ v(xdut.xdetector.sense_signal)={0.2201-0.6195*(vdd-1.2)-0.3036*(vdd-1.2)*(vdd-1.2)}
