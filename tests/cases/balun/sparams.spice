* balun_sparams: three-port S-parameters of the Marchand models at 1 GHz
*------------------------------------------------------------------------------
* sparams.spice  Touchstone files of the Type I and IV balun models
*------------------------------------------------------------------------------
* Run from the project's root. Each port is a source behind 50 ohm; a port
* driven with 2 V meets an incident wave of 1 V, so S(j,k) = V(j) - 1 at
* the driven port and V(j) at the others.

.option klu
.include benches/marchand.spice

*-------------------------------------------------------------- type I ----
X1 a1 a2 a3 marchand_t1 c={sqrt(1/3)}
V11 s11 0 dc 0 ac 0
V12 s12 0 dc 0 ac 0
V13 s13 0 dc 0 ac 0
R11 s11 a1 50
R12 s12 a2 50
R13 s13 a3 50

*------------------------------------------------------------- type IV ----
X4 b1 b2 b3 marchand_t4 c={sqrt(2/3)}
V41 s41 0 dc 0 ac 0
V42 s42 0 dc 0 ac 0
V43 s43 0 dc 0 ac 0
R41 s41 b1 50
R42 s42 b2 50
R43 s43 b3 50

.control
set numdgt = 10
foreach k 1 2 3
  alter v1$k acmag = 2
  alter v4$k acmag = 2
  ac lin 1 1e9 1e9
  alter v1$k acmag = 0
  alter v4$k acmag = 0
end
shell mkdir -p build/balun

* type I, row by row; S(j,k) from the run that drives port k
let r11 = real(ac1.v(a1) - 1)
let i11 = imag(ac1.v(a1))
let r12 = real(ac2.v(a1))
let i12 = imag(ac2.v(a1))
let r13 = real(ac3.v(a1))
let i13 = imag(ac3.v(a1))
let r21 = real(ac1.v(a2))
let i21 = imag(ac1.v(a2))
let r22 = real(ac2.v(a2) - 1)
let i22 = imag(ac2.v(a2))
let r23 = real(ac3.v(a2))
let i23 = imag(ac3.v(a2))
let r31 = real(ac1.v(a3))
let i31 = imag(ac1.v(a3))
let r32 = real(ac2.v(a3))
let i32 = imag(ac2.v(a3))
let r33 = real(ac3.v(a3) - 1)
let i33 = imag(ac3.v(a3))
echo "! Marchand balun model, type I, at 1 GHz" > build/balun/marchand_t1.s3p
echo "# GHz S RI R 50" >> build/balun/marchand_t1.s3p
echo "1.0 $&r11 $&i11 $&r12 $&i12 $&r13 $&i13" >> build/balun/marchand_t1.s3p
echo "    $&r21 $&i21 $&r22 $&i22 $&r23 $&i23" >> build/balun/marchand_t1.s3p
echo "    $&r31 $&i31 $&r32 $&i32 $&r33 $&i33" >> build/balun/marchand_t1.s3p

* type IV, row by row; S(j,k) from the run that drives port k
let r11 = real(ac1.v(b1) - 1)
let i11 = imag(ac1.v(b1))
let r12 = real(ac2.v(b1))
let i12 = imag(ac2.v(b1))
let r13 = real(ac3.v(b1))
let i13 = imag(ac3.v(b1))
let r21 = real(ac1.v(b2))
let i21 = imag(ac1.v(b2))
let r22 = real(ac2.v(b2) - 1)
let i22 = imag(ac2.v(b2))
let r23 = real(ac3.v(b2))
let i23 = imag(ac3.v(b2))
let r31 = real(ac1.v(b3))
let i31 = imag(ac1.v(b3))
let r32 = real(ac2.v(b3))
let i32 = imag(ac2.v(b3))
let r33 = real(ac3.v(b3) - 1)
let i33 = imag(ac3.v(b3))
echo "! Marchand balun model, type IV, at 1 GHz" > build/balun/marchand_t4.s3p
echo "# GHz S RI R 50" >> build/balun/marchand_t4.s3p
echo "1.0 $&r11 $&i11 $&r12 $&i12 $&r13 $&i13" >> build/balun/marchand_t4.s3p
echo "    $&r21 $&i21 $&r22 $&i22 $&r23 $&i23" >> build/balun/marchand_t4.s3p
echo "    $&r31 $&i31 $&r32 $&i32 $&r33 $&i33" >> build/balun/marchand_t4.s3p
.endc
.end
