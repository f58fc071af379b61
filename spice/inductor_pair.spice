* Centre-tapped inductor pair, Q of 10 in the differential mode at 2.44 GHz
.subckt inductor_pair a_p a_n tap l=1n k=0.7
* The dot is each inductor's first node. Differential current runs a_p to tap to a_n, so it enters
* L1 at a_p and L2 at the tap, both dots, and each half shows l (1 + k). Common-mode current enters
* L2 at its far end and sees l (1 - k). Writing both halves from the tap outward reverses the dot.
L1 a_p m_p {l}
L2 tap m_n {l}
K1 L1 L2 {k}

* Each half's loss is that of l (1 + k) at Q = 10, so the differential inductance keeps Q = 10.
* With l (0.1 omega) alone the K element would raise it to 10 (1 + k).
R1 m_p tap {2*3.14159265*2.44e9*l*(1+k)/10}
R2 m_n a_n {2*3.14159265*2.44e9*l*(1+k)/10}
.ends inductor_pair
