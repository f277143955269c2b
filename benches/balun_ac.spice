* balun_ac  balun input impedance and loss with the core's drains
* ============================================================================
* balun_ac.spice  balun input impedance and loss with the core's drains
* ============================================================================
* The core idles in reset, so its drain capacitance loads the balun as in
* operation. A 1 A differential test current reads Zin in ohm.
.include ../circuits/hydrac_top.spice
.include ../circuits/hydrac_array.spice
.include ../circuits/hydrac_decoder_cosim.spice
.include balun.spice

.param f_test = 433.92e6

vvdd   vdd   0 {vdd}
vvpa   ct    0 {vdd_pa}
iiref  vdd   iref 50u
riref  vdd   iref 1meg
vclk   clk4x 0 0
vrst   rst_n 0 0
vcode  code  0 0

xtop clk4x rst_n code code code code code code code code code code code code code code
+ code clk_code iref out_p out_n vdd 0 hydrac_top
itest out_n out_p dc 0 ac 1
xbalun out_p out_n ct rf balun
rload  rf 0 50

.control
ac lin 201 333.92meg 533.92meg
let z_in = v(out_p) - v(out_n)
let z_re = real(z_in)
let z_im = imag(z_in)
let loss = 10*log10(0.5*real(z_in)/(0.5*mag(v(rf))^2/50))
meas ac zin_re_ohm  find z_re at=433.92meg
meas ac zin_im_ohm  find z_im at=433.92meg
meas ac loss_db     find loss at=433.92meg
quit
.endc
.end
