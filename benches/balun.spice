* ============================================================================
* balun.spice  lumped centre-tapped balun fixture with bond wires
* ============================================================================
* Windings have a Q of 10 at the carrier (series loss resistors). The two
* primary halves couple by 0.95 and each couples to the secondary by 0.9.
* Values were solved for 200 ohm with 2.9 pF on each drain and are checked
* with the core's own drains by balun_ac.

.param f_carrier = 433.92e6
.param balun_q   = 10
.param l_half    = 8.26n
.param l_sec     = 8.9n
.param c_pri     = 1.49p
.param c_sec     = 5.75p
.param l_bond    = 1n

.subckt balun pad_p pad_n ct rf

* bond wires
lbp pad_p dp {l_bond}
lbn pad_n dn {l_bond}

* primary tuning
cpri dp dn {c_pri}

* primary halves, centre tap to vdd_pa
l1a dp  m1a {l_half}
r1a m1a ct  {2*3.14159265*f_carrier*l_half/balun_q}
l1b ct  m1b {l_half}
r1b m1b dn  {2*3.14159265*f_carrier*l_half/balun_q}

* secondary and its tuning
l2  rf  m2  {l_sec}
r2  m2  0   {2*3.14159265*f_carrier*l_sec/balun_q}
csec rf 0   {c_sec}

kab l1a l1b 0.95
kas l1a l2  0.9
kbs l1b l2  0.9

.ends balun
