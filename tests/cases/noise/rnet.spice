* rnet: resistor network through the .noise reading
*------------------------------------------------------------------------------
* rnet.spice  Noise of a resistor divider, plain and with an injected body
*------------------------------------------------------------------------------
* Run from the project's root. R1 = 1 kohm and R2 = 3 kohm at 27 C give an
* output density of 4 k T (R1 || R2) = 4 x 1.380649e-23 x 300.15 x 750
* = 1.24321e-17 V^2/Hz by hand. The second copy draws R2 as a behavioural
* resistor, which ngspice simulates without noise, and gives it the noise
* bench's body injector: a grounded resistor of R2 driving a
* transconductance of 1 / R2 across it. Both copies must read the same.

.option klu
.param r1 = 1k
.param r2 = 3k

*---------------------------------------------------------------- divider ----
V1  in   0  dc 0 ac 1
R1  in   out {r1}
R2  out  0   {r2}

*-------------------------------------------------- divider with injector ----
V1b inb  0  dc 0 ac 1
R1b inb  outb {r1}
B2b outb 0    i = v(outb) / {r2}
Rz  z    0    {r2}
Gz  outb 0    z 0 {1 / r2}

*--------------------------------------------------- behavioural R alone ----
V1c inc  0  dc 0 ac 1
R1c inc  outc {r1}
B2c outc 0    i = v(outc) / {r2}

.control
let n_plain = vector(1)
let n_inj = vector(1)
let n_bare = vector(1)

* ngspice 45 refuses .noise under KLU, so Sparse is set for each one
option sparse
noise v(out) V1 lin 2 100e6 110e6 1
option klu
setplot previous
let n_plain[0] = onoise_spectrum[0] * onoise_spectrum[0]
setplot const
option sparse
noise v(outb) V1b lin 2 100e6 110e6 1
option klu
setplot previous
let n_inj[0] = onoise_spectrum[0] * onoise_spectrum[0]
setplot const
option sparse
noise v(outc) V1c lin 2 100e6 110e6 1
option klu
setplot previous
let n_bare[0] = onoise_spectrum[0] * onoise_spectrum[0]
setplot const
echo n_plain = $&n_plain
echo n_inj = $&n_inj
echo n_bare = $&n_bare
.endc

.end
