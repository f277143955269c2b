* array_codes  one array stepped through its 64 codes
* ============================================================================
* array_codes.spice  one array stepped through its 64 codes
* ============================================================================
.include ../circuits/hydrac_array.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Each turn-on kicks vbias_i, which recovers with about 6 ns (bias_ac).
* Every code is held for 16 of those, so that a whole row turning on at
* once also settles before the window, the last 40 % of the step.
.param t_step = 100n
.param t_edge = 100p
.param t_stop = {64*t_step}

* ----------------------------------------------------------------------------
* Supplies, reference and drains
* ----------------------------------------------------------------------------
vvdd  vdd   0     {vdd}
vvpa  drain 0     {vdd_pa}
vmp   drain outp  0
vmn   drain outn  0

iiref vdd   iref  50u
riref vdd   iref  1meg

* ----------------------------------------------------------------------------
* Bias and array, the inverted pulse lines holding the p switches on, full range
* ----------------------------------------------------------------------------
xbias iref vbias_i vbias_q vcasc vdd 0 hydrac_bias

xarr outp outn 0 vdd vdd vbias_i vcasc
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47
+ en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62
+ vdd 0 hydrac_array

* ----------------------------------------------------------------------------
* Thermometer code
* ----------------------------------------------------------------------------
* Enable k rises at (k+1) t_step. Each step also adds one volt to the chain
* of sources ending at node code, so that the measurement finds the step
* times in the waveform itself.
.subckt thermometer_step en below above k=0
ven   en    0     pwl(0 0 {(k+1)*t_step} 0 {(k+1)*t_step+t_edge} {vdd})
vcode above below pwl(0 0 {(k+1)*t_step} 0 {(k+1)*t_step+t_edge} 1)
.ends thermometer_step

xstep0  en0  0      code1  thermometer_step k=0
xstep1  en1  code1  code2  thermometer_step k=1
xstep2  en2  code2  code3  thermometer_step k=2
xstep3  en3  code3  code4  thermometer_step k=3
xstep4  en4  code4  code5  thermometer_step k=4
xstep5  en5  code5  code6  thermometer_step k=5
xstep6  en6  code6  code7  thermometer_step k=6
xstep7  en7  code7  code8  thermometer_step k=7
xstep8  en8  code8  code9  thermometer_step k=8
xstep9  en9  code9  code10 thermometer_step k=9
xstep10 en10 code10 code11 thermometer_step k=10
xstep11 en11 code11 code12 thermometer_step k=11
xstep12 en12 code12 code13 thermometer_step k=12
xstep13 en13 code13 code14 thermometer_step k=13
xstep14 en14 code14 code15 thermometer_step k=14
xstep15 en15 code15 code16 thermometer_step k=15
xstep16 en16 code16 code17 thermometer_step k=16
xstep17 en17 code17 code18 thermometer_step k=17
xstep18 en18 code18 code19 thermometer_step k=18
xstep19 en19 code19 code20 thermometer_step k=19
xstep20 en20 code20 code21 thermometer_step k=20
xstep21 en21 code21 code22 thermometer_step k=21
xstep22 en22 code22 code23 thermometer_step k=22
xstep23 en23 code23 code24 thermometer_step k=23
xstep24 en24 code24 code25 thermometer_step k=24
xstep25 en25 code25 code26 thermometer_step k=25
xstep26 en26 code26 code27 thermometer_step k=26
xstep27 en27 code27 code28 thermometer_step k=27
xstep28 en28 code28 code29 thermometer_step k=28
xstep29 en29 code29 code30 thermometer_step k=29
xstep30 en30 code30 code31 thermometer_step k=30
xstep31 en31 code31 code32 thermometer_step k=31
xstep32 en32 code32 code33 thermometer_step k=32
xstep33 en33 code33 code34 thermometer_step k=33
xstep34 en34 code34 code35 thermometer_step k=34
xstep35 en35 code35 code36 thermometer_step k=35
xstep36 en36 code36 code37 thermometer_step k=36
xstep37 en37 code37 code38 thermometer_step k=37
xstep38 en38 code38 code39 thermometer_step k=38
xstep39 en39 code39 code40 thermometer_step k=39
xstep40 en40 code40 code41 thermometer_step k=40
xstep41 en41 code41 code42 thermometer_step k=41
xstep42 en42 code42 code43 thermometer_step k=42
xstep43 en43 code43 code44 thermometer_step k=43
xstep44 en44 code44 code45 thermometer_step k=44
xstep45 en45 code45 code46 thermometer_step k=45
xstep46 en46 code46 code47 thermometer_step k=46
xstep47 en47 code47 code48 thermometer_step k=47
xstep48 en48 code48 code49 thermometer_step k=48
xstep49 en49 code49 code50 thermometer_step k=49
xstep50 en50 code50 code51 thermometer_step k=50
xstep51 en51 code51 code52 thermometer_step k=51
xstep52 en52 code52 code53 thermometer_step k=52
xstep53 en53 code53 code54 thermometer_step k=53
xstep54 en54 code54 code55 thermometer_step k=54
xstep55 en55 code55 code56 thermometer_step k=55
xstep56 en56 code56 code57 thermometer_step k=56
xstep57 en57 code57 code58 thermometer_step k=57
xstep58 en58 code58 code59 thermometer_step k=58
xstep59 en59 code59 code60 thermometer_step k=59
xstep60 en60 code60 code61 thermometer_step k=60
xstep61 en61 code61 code62 thermometer_step k=61
xstep62 en62 code62 code   thermometer_step k=62

* ----------------------------------------------------------------------------
* Run and waveform
* ----------------------------------------------------------------------------
* Gear integration, because trapezoidal integration rings from point to
* point on the current of an ideal source that holds a capacitive node.
.option method=gear
.tran 50p {t_stop} 0 {t_step/10}
.control
set wr_singlescale
set wr_vecnames
save code vmp#branch
run
let i_out = i(vmp)
wrdata array_codes.txt i_out code
rusage totiter traniter tranpoints trantime
quit
.endc
.end
