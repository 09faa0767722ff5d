* GENERATOR
* Available power P from 50 ohm needs an EMF of sqrt(8 R P) peak. The including
* deck sets power_dbm and keys the carrier with v(envelope).
.param carrier=2.45g
.param emf={sqrt(8*50*1e-3*pwr(10, power_dbm/10))}
bgenerator carrier_emf 0 v={emf}*v(envelope)*sin(2*3.14159265358979*carrier*time)
* zero in the transient, the AC drive for the S11 run
vreflection generator carrier_emf dc 0 ac 1
rsource generator board 50

* BOARD MATCH
* Series L resonates the 100 fF pad allowance and the drawn detector pair's 23.1 fF
* input (an .ac of rf at tt on the extracted pair) at the carrier, with the
* inductor's loss for Q_L = 15.
.param l_match=34.3n
lmatch board match {l_match}
rloss match rf {2*3.14159265358979*carrier*l_match/15}
cpad rf 0 100f

* RECEIVER
.include ../ip/denvo_rx.spice
vsupply vdd 0 {vdd}
xdut rf data 0 0 vdd vdd 0 denvo_rx
cdata data 0 10f

* OPERATING POINT GUESSES
* The leaf benches' guesses, for the hierarchy of denvo_rx
.include receiver_guesses.inc
