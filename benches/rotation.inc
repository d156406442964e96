* rotation of the three LO phases at the buffer inputs, shared by the ppf and core benches

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(ph0p) v(ph0n) v(ph120p) v(ph120n) v(ph240p) v(ph240n)
ac lin 3 8e9 8.083e9

* phase pairs
let d0 = v(ph0p) - v(ph0n)
let d1 = v(ph120p) - v(ph120n)
let d2 = v(ph240p) - v(ph240n)

* sequences, ph120 lagging ph0
let a = -0.5 + j(0.8660254)
let positive = (d0 + a*d1 + a*a*d2) / 3
let negative = (d0 + a*a*d1 + a*d2) / 3
let beta = db(negative / positive)

* adjacent spacings, nominally 120 degrees each
let s01 = vecmax(abs(ph(d0 / d1) * 180 / pi - 120))
let s12 = vecmax(abs(ph(d1 / d2) * 180 / pi - 120))
let s20 = vecmax(abs(ph(d2 / d0) * 180 / pi - 120))
let s012 = (s01 + s12 + abs(s01 - s12)) / 2

* amplitudes, V peak differential since the source is in peak volts
let m0 = mag(d0)
let m1 = mag(d1)
let m2 = mag(d2)
let high01 = (m0 + m1 + abs(m0 - m1)) / 2
let high = (high01 + m2 + abs(high01 - m2)) / 2
let low01 = (m0 + m1 - abs(m0 - m1)) / 2
let low = (low01 + m2 - abs(low01 - m2)) / 2

let beta_db = vecmax(beta)
let phase_err_deg = (s012 + s20 + abs(s012 - s20)) / 2
let amp_mv = 1000 * vecmin(low)
let amp_imbalance_db = vecmax(db(high / low))
echo "beta_db = $&beta_db"
echo "phase_err_deg = $&phase_err_deg"
echo "amp_mv = $&amp_mv"
echo "amp_imbalance_db = $&amp_imbalance_db"
.endc
