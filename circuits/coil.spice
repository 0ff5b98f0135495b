* Lumped coil, Q = 10 at 2.44 and 5.25 GHz

.subckt coil a b l=1n

* series and parallel loss, both noisy
* w1 = 2 pi 2.44 GHz, w2 = 2 pi 5.25 GHz, Rs = 0.1 L w1 w2 / (w1 + w2), Rp = 10 L (w1 + w2)
l1 a n1 {l}
r1 n1 b {l*1.046653e9}
r2 a b {l*4.831770e11}

.ends coil
