* FRAME
* One idle bit, two 1 bits, a 0 and one idle bit: the shortest frame in which a
* 1 bit follows a 1 and a 0 follows the pair
.param bit_time=8u frame_start=2u edge=20n
.param bit1=1 bit2=1 bit3=0
.param frame_bits=3

* KEYING
venvelope envelope 0 pwl(0 0
+ {frame_start+1*bit_time} 0     {frame_start+1*bit_time+edge} {bit1}
+ {frame_start+2*bit_time} {bit1} {frame_start+2*bit_time+edge} {bit2}
+ {frame_start+3*bit_time} {bit2} {frame_start+3*bit_time+edge} {bit3}
+ {frame_start+4*bit_time} {bit3} {frame_start+4*bit_time+edge} 0)
