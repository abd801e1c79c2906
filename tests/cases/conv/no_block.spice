* no_block: conv bench deck without the micromixer block
*------------------------------------------------------------------------------
* no_block.spice  Conv bench deck without the micromixer block or LO
*------------------------------------------------------------------------------
xdut rf lop lon ifp ifn vdd GND micromixer
Vdd vdd GND {vdd}
Vrf src GND dc 0 sin(0 0.02 1.1e9)
Rrf src rf 50 m=1
Cifp ifp GND 1p m=1
Cifn ifn GND 1p m=1
.GLOBAL GND
.end
