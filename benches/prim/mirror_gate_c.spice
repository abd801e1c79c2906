* mirror_gate_c: gate net capacitance of mirror_block by facing net
*------------------------------------------------------------------------------
* mirror_gate_c.spice  Gate net capacitance of the input pair at 1.1 GHz
*------------------------------------------------------------------------------

* The AC drive is a current into G, and every other net sits on its own
* source, so a source's current over V(G) is the gate net's admittance to
* that net alone and its imaginary part over omega the capacitance. The
* devices are counted too, so the wiring is the extracted run less the
* schematic run.
*
* The split is read twice. Biased (2 mA into the diode as M1 carries at
* typ, DO at V(G) as the cascode holds D2 at X), the extracted fingers'
* terminal resistances degenerate each finger's gm and turn part of it
* into an apparent capacitance, which moves the split between SR, SO and
* DO by tens of fF. With no current the devices have no gm, and the
* difference of the two runs is the wiring alone: Magic's coupling
* capacitors on G, within 1 fF a net. The allowance is the second read.

Xdut g do sr so b vdd vss mirror_block

Vdd vdd 0 {vdd}
Vin in 0 {vdd}
Iin in g dc 2m ac 1
Vdo do 0 1
Vsr sr 0 0
Vso so 0 0
Vb  b  0 0
Vss vss 0 0

.control
let w = 2 * pi * 1.1e9

* biased
op
let vg = v(g)
alter vdo dc = vg
op
echo "vg_on_v = $&v(g)"
ac lin 1 1.1e9 1.1e9
let c_b   = 1e15 * imag(i(vb) / v(g)) / w
let c_vss = 1e15 * imag(i(vss) / v(g)) / w
let c_vdd = 1e15 * imag(i(vdd) / v(g)) / w
let c_sr  = 1e15 * imag(i(vsr) / v(g)) / w
let c_so  = 1e15 * imag(i(vso) / v(g)) / w
let c_do  = 1e15 * imag(i(vdo) / v(g)) / w
let c_gnd = c_b + c_vss + c_vdd
let c_all = c_gnd + c_sr + c_so + c_do
echo "c_b_on_ff = $&c_b"
echo "c_vss_on_ff = $&c_vss"
echo "c_vdd_on_ff = $&c_vdd"
echo "c_gnd_on_ff = $&c_gnd"
echo "c_sr_on_ff = $&c_sr"
echo "c_so_on_ff = $&c_so"
echo "c_do_on_ff = $&c_do"
echo "c_all_on_ff = $&c_all"

* no current
alter iin dc = 0
alter vdo dc = 0
op
echo "vg_off_v = $&v(g)"
ac lin 1 1.1e9 1.1e9
let c_b   = 1e15 * imag(i(vb) / v(g)) / w
let c_vss = 1e15 * imag(i(vss) / v(g)) / w
let c_vdd = 1e15 * imag(i(vdd) / v(g)) / w
let c_sr  = 1e15 * imag(i(vsr) / v(g)) / w
let c_so  = 1e15 * imag(i(vso) / v(g)) / w
let c_do  = 1e15 * imag(i(vdo) / v(g)) / w
let c_gnd = c_b + c_vss + c_vdd
let c_all = c_gnd + c_sr + c_so + c_do
echo "c_b_off_ff = $&c_b"
echo "c_vss_off_ff = $&c_vss"
echo "c_vdd_off_ff = $&c_vdd"
echo "c_gnd_off_ff = $&c_gnd"
echo "c_sr_off_ff = $&c_sr"
echo "c_so_off_ff = $&c_so"
echo "c_do_off_ff = $&c_do"
echo "c_all_off_ff = $&c_all"
.endc
.end
