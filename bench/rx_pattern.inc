* PATTERN
* One idle bit, bit1..bit6, one idle bit
.param bit_time=8u frame_start=2u edge=20n
.param bit1=1 bit2=0 bit3=1 bit4=1 bit5=0 bit6=0
.param frame_bits=6

* KEYING
* 20 ns edges; the envelope's corners are the transient's breakpoints
venvelope envelope 0 pwl(0 0
+ {frame_start+1*bit_time} 0     {frame_start+1*bit_time+edge} {bit1}
+ {frame_start+2*bit_time} {bit1} {frame_start+2*bit_time+edge} {bit2}
+ {frame_start+3*bit_time} {bit2} {frame_start+3*bit_time+edge} {bit3}
+ {frame_start+4*bit_time} {bit3} {frame_start+4*bit_time+edge} {bit4}
+ {frame_start+5*bit_time} {bit4} {frame_start+5*bit_time+edge} {bit5}
+ {frame_start+6*bit_time} {bit5} {frame_start+6*bit_time+edge} {bit6}
+ {frame_start+7*bit_time} {bit6} {frame_start+7*bit_time+edge} 0)
