* wink-lock fit: the coil's loss over the tank's range, read at the noise decks' carrier (Leeson's cross-check)
* 1 A across tp-tn with the centre tap at AC ground: Z = v(tp,tn); Rp = |Z|^2 / Re Z, Q = Im Z / Re Z.
.include fit_header.inc
Vct ct 0 0
Xcoil tp tn ct coil
Iin tn tp dc 0 ac 1
.control
ac lin 7 7g 8.5g
wrdata coil_q.dat v(tp,tn)
quit
.endc
.end
