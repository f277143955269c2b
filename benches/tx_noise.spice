* tx_noise  noise floor of the full-code carrier, estimated with .noise
* ============================================================================
* tx_noise.spice  noise floor of the full-code carrier, from .noise
* ============================================================================
* ngspice has no periodic noise analysis, so the figures here are an
* estimate from .noise at one static operating point, not a measurement.
*
* The I array is held in its on-quarter towards drain p and the Q array
* idles. At code (63,63) exactly one array conducts at every instant, into
* one drain or the other, so this state stands for the whole period. The
* switching chops the tails' noise and folds it from every harmonic of the
* switching function. For noise that is white over those harmonics the
* folded density is the time average of the on-state density, which with one
* array always on is the on-state density itself (noise_dbm_hz).
*
* Baseband noise of the on current, flicker included, is carried up by the
* fundamental of the switching as amplitude noise of S_i(f) / (2 I_on^2) in
* each sideband at offset f (am_*_dbc_hz). Near the carrier it adds to the
* floor.
*
* The carrier is the linear one of the same on current. The drains carry a
* square wave of I_on, and the centre-tapped primary takes half the
* difference of the drain currents, so the loop current has a fundamental of
* (2/pi) I_on. The 1 A loop source itest gives the transfer from that loop
* current to the output.

.include ../circuits/hydrac_array.spice
.include balun.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
* iref is taken noiseless here. Its own noise belongs to the chip's bias
* block and is mirrored up by the tail ratio.
vvdd  vdd   0    {vdd}
vvpa  ct    0    {vdd_pa}
iiref vdd   iref 50u
riref vdd   iref 1meg noisy=0

xbias iref vbias_i vbias_q vcasc vdd 0 hydrac_bias

* ----------------------------------------------------------------------------
* I array on towards drain p, Q array idle (the pulse lines are inverted)
* ----------------------------------------------------------------------------
xarr_i drain_p drain_n 0 vdd vdd vbias_i vcasc
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 hydrac_array

xarr_q drain_p drain_n vdd vdd vdd vbias_q vcasc
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 hydrac_array

* ----------------------------------------------------------------------------
* Drain lines and pads, as in hydrac_top
* ----------------------------------------------------------------------------
rdp   drain_p out_p 1
rdn   drain_n out_n 1
cdp   drain_p 0     390f
cdn   drain_n 0     390f
cpadp out_p   0     0.5p
cpadn out_n   0     0.5p

* ----------------------------------------------------------------------------
* Drain current sense, loop source, balun and load
* ----------------------------------------------------------------------------
* The load is noiseless, so that the output density is what the transmitter
* delivers into it.
vsp    out_p  pad_p 0
vsn    out_n  pad_n 0
hsense sense  0     vsp 1
itest  out_n  out_p dc 0 ac 1
xbalun pad_p  pad_n ct rf balun
rload  rf     0     50 noisy=0

* ----------------------------------------------------------------------------
* Operating point, noise and contributors
* ----------------------------------------------------------------------------
* hydrac.toml sets klu for every deck, and ngspice refuses .noise under KLU.
* A later .options line would override the header's, but the control-side
* option below holds whatever the order, and the log then reads "Using
* SPARSE 1.3 as Direct Linear Solver" before each analysis.
.control
option sparse

op
let i_on           = -i(vsp)
let i_on_ma        = 1e3*i_on
let casc_source_v  = v(xarr_i.xc0.csp)
print i_on_ma casc_source_v

* floor at 433.92 MHz (index 1) and baseband drain current at 10 kHz,
* 100 kHz and 1 MHz, each with its contributions
noise v(rf) itest lin 3 423.92meg 443.92meg 1
noise v(sense) itest dec 1 10k 1meg 1

* I array devices and bias block, summed in power over each analysis
foreach analysis noise1 noise3
  setplot $analysis
  let total   = onoise_spectrum^2
  let tail    = 0*total
  let switch  = 0*total
  let cascode = 0*total
  let cell    = 0
  repeat 63
    let tail    = tail + onoise.m.xarr_i.xc{$&cell}.xmt0.msky130_fd_pr__nfet_01v8^2
    let tail    = tail + onoise.m.xarr_i.xc{$&cell}.xmt1.msky130_fd_pr__nfet_01v8^2
    let tail    = tail + onoise.m.xarr_i.xc{$&cell}.xmr1.msky130_fd_pr__nfet_01v8^2
    let switch  = switch + onoise.m.xarr_i.xc{$&cell}.xmsp.msky130_fd_pr__nfet_01v8^2
    let switch  = switch + onoise.m.xarr_i.xc{$&cell}.xmsn.msky130_fd_pr__nfet_01v8^2
    let cascode = cascode + onoise.m.xarr_i.xc{$&cell}.xmcp.msky130_fd_pr__nfet_g5v0d10v5^2
    let cascode = cascode + onoise.m.xarr_i.xc{$&cell}.xmcn.msky130_fd_pr__nfet_g5v0d10v5^2
    let cell    = cell + 1
  end

  * iref mirror
  let bias_in = onoise.m.xbias.xmxi.msky130_fd_pr__nfet_03v3_nvt^2
  let bias_in = bias_in + onoise.m.xbias.xmc.msky130_fd_pr__nfet_03v3_nvt^2
  let bias_in = bias_in + onoise.m.xbias.xmin.msky130_fd_pr__nfet_01v8^2
  let unit = 1
  repeat 4
    let bias_in = bias_in + onoise.m.xbias.xmu{$&unit}.msky130_fd_pr__nfet_01v8^2
    let unit = unit + 1
  end

  * pfet diode and its copies
  let bias_p = 0*total
  let unit = 1
  repeat 2
    let bias_p = bias_p + onoise.m.xbias.xmpd{$&unit}.msky130_fd_pr__pfet_01v8^2
    let unit = unit + 1
  end
  let unit = 1
  repeat 14
    let bias_p = bias_p + onoise.m.xbias.xmpm{$&unit}.msky130_fd_pr__pfet_01v8^2
    let unit = unit + 1
  end

  * main vbias diode
  let bias_main = onoise.m.xbias.xmx.msky130_fd_pr__nfet_03v3_nvt^2
  let unit = 1
  repeat 28
    let bias_main = bias_main + onoise.m.xbias.xmd{$&unit}.msky130_fd_pr__nfet_01v8^2
    let unit = unit + 1
  end

  * path filter resistors
  let bias_path = onoise_r.xbias.xri.rsky130_fd_pr__res_generic_po^2
  let bias_path = bias_path + onoise_r.xbias.xrq.rsky130_fd_pr__res_generic_po^2
  let bias = bias_in + bias_p + bias_main + bias_path

  let balun = onoise_r.xbalun.r1a^2 + onoise_r.xbalun.r1b^2 + onoise_r.xbalun.r2^2
end

* floor, carrier and shares at 433.92 MHz
* The rest share holds the idle Q array, the gating and the lines.
setplot noise1
let z_loop        = onoise_spectrum[1]/inoise_spectrum[1]
let noise_dbm_hz  = 10*log10(total[1]/50/1e-3)
let carrier_dbm   = 10*log10((z_loop*2/pi*op1.i_on)^2/2/50/1e-3)
let cnr_dbc_hz    = noise_dbm_hz - carrier_dbm
let tail_pct      = 100*tail[1]/total[1]
let switch_pct    = 100*switch[1]/total[1]
let cascode_pct   = 100*cascode[1]/total[1]
let bias_pct      = 100*bias[1]/total[1]
let bias_path_pct = 100*bias_path[1]/total[1]
let balun_pct     = 100*balun[1]/total[1]
let rest_pct      = 100 - tail_pct - switch_pct - cascode_pct - bias_pct - balun_pct
print noise_dbm_hz carrier_dbm cnr_dbc_hz
print tail_pct switch_pct cascode_pct bias_pct bias_path_pct balun_pct rest_pct

* The kit's fully-on nfet_g5v0d10v5 can give negative thermal noise, and a
* poly resistor might give none. Either would show here, as a cascode share
* that is not finite and positive or a path resistor density of zero.
let poly_nv_hz = 1e9*onoise_r.xbias.xri.rsky130_fd_pr__res_generic_po[1]
print poly_nv_hz

* amplitude noise and its shares at 1 MHz
setplot noise3
let am_10k_dbc_hz       = 10*log10(total[0]/(2*op1.i_on^2))
let am_100k_dbc_hz      = 10*log10(total[1]/(2*op1.i_on^2))
let am_1m_dbc_hz        = 10*log10(total[2]/(2*op1.i_on^2))
let am_1m_tail_pct      = 100*tail[2]/total[2]
let am_1m_bias_in_pct   = 100*bias_in[2]/total[2]
let am_1m_bias_p_pct    = 100*bias_p[2]/total[2]
let am_1m_bias_main_pct = 100*bias_main[2]/total[2]
let am_1m_bias_path_pct = 100*bias_path[2]/total[2]
print am_10k_dbc_hz am_100k_dbc_hz am_1m_dbc_hz
print am_1m_tail_pct am_1m_bias_in_pct am_1m_bias_p_pct am_1m_bias_main_pct am_1m_bias_path_pct
quit
.endc
.end
