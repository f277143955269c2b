* ============================================================================
* hydrac_array.spice  63 unit cells of one path with buffers
* ============================================================================
* Wire loads are estimates until the array is drawn: each pulse line runs
* 650 um at 0.1 ohm/um and 0.2 fF/um, as five RC sections with 13 cells on
* each of the first four and 11 on the last. Enable and range lines are
* lumped.

.subckt hydrac_array outp outn lo_p lo_n range_in vbias vcasc
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47
+ en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62
+ vdd vss

* ----------------------------------------------------------------------------
* Pulse lines, carrying the inverted pulses of hydrac_lodrv
* ----------------------------------------------------------------------------
rwp1 lo_p lp1 13
cwp1 lp1 vss 26f
rwp2 lp1 lp2 13
cwp2 lp2 vss 26f
rwp3 lp2 lp3 13
cwp3 lp3 vss 26f
rwp4 lp3 lp4 13
cwp4 lp4 vss 26f
rwp5 lp4 lp5 13
cwp5 lp5 vss 26f
rwn1 lo_n ln1 13
cwn1 ln1 vss 26f
rwn2 ln1 ln2 13
cwn2 ln2 vss 26f
rwn3 ln2 ln3 13
cwn3 ln3 vss 26f
rwn4 ln3 ln4 13
cwn4 ln4 vss 26f
rwn5 ln4 ln5 13
cwn5 ln5 vss 26f

* ----------------------------------------------------------------------------
* vbias line, fed at the same end as the pulse lines
* ----------------------------------------------------------------------------
* A strap of at least 4 um of met3, 8 ohm end to end in the same five
* sections. The tails kick it at every pulse edge, and at 65 ohm (a pulse
* line's width) the far tails' ripple raised the carrier per code so that
* the INL reached 3.1 LSB at fast_hot (model_inl).
rwb1 vbias vb1 1.6
cwb1 vb1 vss 26f
rwb2 vb1 vb2 1.6
cwb2 vb2 vss 26f
rwb3 vb2 vb3 1.6
cwb3 vb3 vss 26f
rwb4 vb3 vb4 1.6
cwb4 vb4 vss 26f
rwb5 vb4 vb5 1.6
cwb5 vb5 vss 26f

* ----------------------------------------------------------------------------
* vcasc line, a strap as wide as the vbias line
* ----------------------------------------------------------------------------
rwc1 vcasc vc1 1.6
cwc1 vc1 vss 26f
rwc2 vc1 vc2 1.6
cwc2 vc2 vss 26f
rwc3 vc2 vc3 1.6
cwc3 vc3 vss 26f
rwc4 vc3 vc4 1.6
cwc4 vc4 vss 26f
rwc5 vc4 vc5 1.6
cwc5 vc5 vss 26f

* ----------------------------------------------------------------------------
* Range buffer tree, 189 range gates
* ----------------------------------------------------------------------------
xrb0 range_in vss vss vdd vdd range_t sky130_fd_sc_hd__buf_4
xrb1 range_t vss vss vdd vdd range0 sky130_fd_sc_hd__buf_4
xrb2 range_t vss vss vdd vdd range1 sky130_fd_sc_hd__buf_4
xrb3 range_t vss vss vdd vdd range2 sky130_fd_sc_hd__buf_4
xrb4 range_t vss vss vdd vdd range3 sky130_fd_sc_hd__buf_4

* trunk along the array, 650 um, and one 160 um branch for each buffer
cwrt range_t vss 130f
cwr0 range0 vss 32f
cwr1 range1 vss 32f
cwr2 range2 vss 32f
cwr3 range3 vss 32f

* ----------------------------------------------------------------------------
* Enable inverters
* ----------------------------------------------------------------------------
* Each drives its line inverted (enb, low for an enabled cell), which the
* cell's gating supply inverts again.
xeb0 en0 vss vss vdd vdd enb0 sky130_fd_sc_hd__inv_1
xeb1 en1 vss vss vdd vdd enb1 sky130_fd_sc_hd__inv_1
xeb2 en2 vss vss vdd vdd enb2 sky130_fd_sc_hd__inv_1
xeb3 en3 vss vss vdd vdd enb3 sky130_fd_sc_hd__inv_1
xeb4 en4 vss vss vdd vdd enb4 sky130_fd_sc_hd__inv_1
xeb5 en5 vss vss vdd vdd enb5 sky130_fd_sc_hd__inv_1
xeb6 en6 vss vss vdd vdd enb6 sky130_fd_sc_hd__inv_1
xeb7 en7 vss vss vdd vdd enb7 sky130_fd_sc_hd__inv_1
xeb8 en8 vss vss vdd vdd enb8 sky130_fd_sc_hd__inv_1
xeb9 en9 vss vss vdd vdd enb9 sky130_fd_sc_hd__inv_1
xeb10 en10 vss vss vdd vdd enb10 sky130_fd_sc_hd__inv_1
xeb11 en11 vss vss vdd vdd enb11 sky130_fd_sc_hd__inv_1
xeb12 en12 vss vss vdd vdd enb12 sky130_fd_sc_hd__inv_1
xeb13 en13 vss vss vdd vdd enb13 sky130_fd_sc_hd__inv_1
xeb14 en14 vss vss vdd vdd enb14 sky130_fd_sc_hd__inv_1
xeb15 en15 vss vss vdd vdd enb15 sky130_fd_sc_hd__inv_1
xeb16 en16 vss vss vdd vdd enb16 sky130_fd_sc_hd__inv_1
xeb17 en17 vss vss vdd vdd enb17 sky130_fd_sc_hd__inv_1
xeb18 en18 vss vss vdd vdd enb18 sky130_fd_sc_hd__inv_1
xeb19 en19 vss vss vdd vdd enb19 sky130_fd_sc_hd__inv_1
xeb20 en20 vss vss vdd vdd enb20 sky130_fd_sc_hd__inv_1
xeb21 en21 vss vss vdd vdd enb21 sky130_fd_sc_hd__inv_1
xeb22 en22 vss vss vdd vdd enb22 sky130_fd_sc_hd__inv_1
xeb23 en23 vss vss vdd vdd enb23 sky130_fd_sc_hd__inv_1
xeb24 en24 vss vss vdd vdd enb24 sky130_fd_sc_hd__inv_1
xeb25 en25 vss vss vdd vdd enb25 sky130_fd_sc_hd__inv_1
xeb26 en26 vss vss vdd vdd enb26 sky130_fd_sc_hd__inv_1
xeb27 en27 vss vss vdd vdd enb27 sky130_fd_sc_hd__inv_1
xeb28 en28 vss vss vdd vdd enb28 sky130_fd_sc_hd__inv_1
xeb29 en29 vss vss vdd vdd enb29 sky130_fd_sc_hd__inv_1
xeb30 en30 vss vss vdd vdd enb30 sky130_fd_sc_hd__inv_1
xeb31 en31 vss vss vdd vdd enb31 sky130_fd_sc_hd__inv_1
xeb32 en32 vss vss vdd vdd enb32 sky130_fd_sc_hd__inv_1
xeb33 en33 vss vss vdd vdd enb33 sky130_fd_sc_hd__inv_1
xeb34 en34 vss vss vdd vdd enb34 sky130_fd_sc_hd__inv_1
xeb35 en35 vss vss vdd vdd enb35 sky130_fd_sc_hd__inv_1
xeb36 en36 vss vss vdd vdd enb36 sky130_fd_sc_hd__inv_1
xeb37 en37 vss vss vdd vdd enb37 sky130_fd_sc_hd__inv_1
xeb38 en38 vss vss vdd vdd enb38 sky130_fd_sc_hd__inv_1
xeb39 en39 vss vss vdd vdd enb39 sky130_fd_sc_hd__inv_1
xeb40 en40 vss vss vdd vdd enb40 sky130_fd_sc_hd__inv_1
xeb41 en41 vss vss vdd vdd enb41 sky130_fd_sc_hd__inv_1
xeb42 en42 vss vss vdd vdd enb42 sky130_fd_sc_hd__inv_1
xeb43 en43 vss vss vdd vdd enb43 sky130_fd_sc_hd__inv_1
xeb44 en44 vss vss vdd vdd enb44 sky130_fd_sc_hd__inv_1
xeb45 en45 vss vss vdd vdd enb45 sky130_fd_sc_hd__inv_1
xeb46 en46 vss vss vdd vdd enb46 sky130_fd_sc_hd__inv_1
xeb47 en47 vss vss vdd vdd enb47 sky130_fd_sc_hd__inv_1
xeb48 en48 vss vss vdd vdd enb48 sky130_fd_sc_hd__inv_1
xeb49 en49 vss vss vdd vdd enb49 sky130_fd_sc_hd__inv_1
xeb50 en50 vss vss vdd vdd enb50 sky130_fd_sc_hd__inv_1
xeb51 en51 vss vss vdd vdd enb51 sky130_fd_sc_hd__inv_1
xeb52 en52 vss vss vdd vdd enb52 sky130_fd_sc_hd__inv_1
xeb53 en53 vss vss vdd vdd enb53 sky130_fd_sc_hd__inv_1
xeb54 en54 vss vss vdd vdd enb54 sky130_fd_sc_hd__inv_1
xeb55 en55 vss vss vdd vdd enb55 sky130_fd_sc_hd__inv_1
xeb56 en56 vss vss vdd vdd enb56 sky130_fd_sc_hd__inv_1
xeb57 en57 vss vss vdd vdd enb57 sky130_fd_sc_hd__inv_1
xeb58 en58 vss vss vdd vdd enb58 sky130_fd_sc_hd__inv_1
xeb59 en59 vss vss vdd vdd enb59 sky130_fd_sc_hd__inv_1
xeb60 en60 vss vss vdd vdd enb60 sky130_fd_sc_hd__inv_1
xeb61 en61 vss vss vdd vdd enb61 sky130_fd_sc_hd__inv_1
xeb62 en62 vss vss vdd vdd enb62 sky130_fd_sc_hd__inv_1

* Each enable line runs on average 325 um from its buffer to its cell.
cwe0 enb0 vss 65f
cwe1 enb1 vss 65f
cwe2 enb2 vss 65f
cwe3 enb3 vss 65f
cwe4 enb4 vss 65f
cwe5 enb5 vss 65f
cwe6 enb6 vss 65f
cwe7 enb7 vss 65f
cwe8 enb8 vss 65f
cwe9 enb9 vss 65f
cwe10 enb10 vss 65f
cwe11 enb11 vss 65f
cwe12 enb12 vss 65f
cwe13 enb13 vss 65f
cwe14 enb14 vss 65f
cwe15 enb15 vss 65f
cwe16 enb16 vss 65f
cwe17 enb17 vss 65f
cwe18 enb18 vss 65f
cwe19 enb19 vss 65f
cwe20 enb20 vss 65f
cwe21 enb21 vss 65f
cwe22 enb22 vss 65f
cwe23 enb23 vss 65f
cwe24 enb24 vss 65f
cwe25 enb25 vss 65f
cwe26 enb26 vss 65f
cwe27 enb27 vss 65f
cwe28 enb28 vss 65f
cwe29 enb29 vss 65f
cwe30 enb30 vss 65f
cwe31 enb31 vss 65f
cwe32 enb32 vss 65f
cwe33 enb33 vss 65f
cwe34 enb34 vss 65f
cwe35 enb35 vss 65f
cwe36 enb36 vss 65f
cwe37 enb37 vss 65f
cwe38 enb38 vss 65f
cwe39 enb39 vss 65f
cwe40 enb40 vss 65f
cwe41 enb41 vss 65f
cwe42 enb42 vss 65f
cwe43 enb43 vss 65f
cwe44 enb44 vss 65f
cwe45 enb45 vss 65f
cwe46 enb46 vss 65f
cwe47 enb47 vss 65f
cwe48 enb48 vss 65f
cwe49 enb49 vss 65f
cwe50 enb50 vss 65f
cwe51 enb51 vss 65f
cwe52 enb52 vss 65f
cwe53 enb53 vss 65f
cwe54 enb54 vss 65f
cwe55 enb55 vss 65f
cwe56 enb56 vss 65f
cwe57 enb57 vss 65f
cwe58 enb58 vss 65f
cwe59 enb59 vss 65f
cwe60 enb60 vss 65f
cwe61 enb61 vss 65f
cwe62 enb62 vss 65f

* ----------------------------------------------------------------------------
* Unit cells, one instance each for their own mismatch
* ----------------------------------------------------------------------------
xc0 outp outn lp1 ln1 enb0 range0 vb1 vc1 vdd vss hydrac_cell
xc1 outp outn lp1 ln1 enb1 range0 vb1 vc1 vdd vss hydrac_cell
xc2 outp outn lp1 ln1 enb2 range0 vb1 vc1 vdd vss hydrac_cell
xc3 outp outn lp1 ln1 enb3 range0 vb1 vc1 vdd vss hydrac_cell
xc4 outp outn lp1 ln1 enb4 range0 vb1 vc1 vdd vss hydrac_cell
xc5 outp outn lp1 ln1 enb5 range0 vb1 vc1 vdd vss hydrac_cell
xc6 outp outn lp1 ln1 enb6 range0 vb1 vc1 vdd vss hydrac_cell
xc7 outp outn lp1 ln1 enb7 range0 vb1 vc1 vdd vss hydrac_cell
xc8 outp outn lp1 ln1 enb8 range0 vb1 vc1 vdd vss hydrac_cell
xc9 outp outn lp1 ln1 enb9 range0 vb1 vc1 vdd vss hydrac_cell
xc10 outp outn lp1 ln1 enb10 range0 vb1 vc1 vdd vss hydrac_cell
xc11 outp outn lp1 ln1 enb11 range0 vb1 vc1 vdd vss hydrac_cell
xc12 outp outn lp1 ln1 enb12 range0 vb1 vc1 vdd vss hydrac_cell
xc13 outp outn lp2 ln2 enb13 range0 vb2 vc2 vdd vss hydrac_cell
xc14 outp outn lp2 ln2 enb14 range0 vb2 vc2 vdd vss hydrac_cell
xc15 outp outn lp2 ln2 enb15 range0 vb2 vc2 vdd vss hydrac_cell
xc16 outp outn lp2 ln2 enb16 range1 vb2 vc2 vdd vss hydrac_cell
xc17 outp outn lp2 ln2 enb17 range1 vb2 vc2 vdd vss hydrac_cell
xc18 outp outn lp2 ln2 enb18 range1 vb2 vc2 vdd vss hydrac_cell
xc19 outp outn lp2 ln2 enb19 range1 vb2 vc2 vdd vss hydrac_cell
xc20 outp outn lp2 ln2 enb20 range1 vb2 vc2 vdd vss hydrac_cell
xc21 outp outn lp2 ln2 enb21 range1 vb2 vc2 vdd vss hydrac_cell
xc22 outp outn lp2 ln2 enb22 range1 vb2 vc2 vdd vss hydrac_cell
xc23 outp outn lp2 ln2 enb23 range1 vb2 vc2 vdd vss hydrac_cell
xc24 outp outn lp2 ln2 enb24 range1 vb2 vc2 vdd vss hydrac_cell
xc25 outp outn lp2 ln2 enb25 range1 vb2 vc2 vdd vss hydrac_cell
xc26 outp outn lp3 ln3 enb26 range1 vb3 vc3 vdd vss hydrac_cell
xc27 outp outn lp3 ln3 enb27 range1 vb3 vc3 vdd vss hydrac_cell
xc28 outp outn lp3 ln3 enb28 range1 vb3 vc3 vdd vss hydrac_cell
xc29 outp outn lp3 ln3 enb29 range1 vb3 vc3 vdd vss hydrac_cell
xc30 outp outn lp3 ln3 enb30 range1 vb3 vc3 vdd vss hydrac_cell
xc31 outp outn lp3 ln3 enb31 range1 vb3 vc3 vdd vss hydrac_cell
xc32 outp outn lp3 ln3 enb32 range2 vb3 vc3 vdd vss hydrac_cell
xc33 outp outn lp3 ln3 enb33 range2 vb3 vc3 vdd vss hydrac_cell
xc34 outp outn lp3 ln3 enb34 range2 vb3 vc3 vdd vss hydrac_cell
xc35 outp outn lp3 ln3 enb35 range2 vb3 vc3 vdd vss hydrac_cell
xc36 outp outn lp3 ln3 enb36 range2 vb3 vc3 vdd vss hydrac_cell
xc37 outp outn lp3 ln3 enb37 range2 vb3 vc3 vdd vss hydrac_cell
xc38 outp outn lp3 ln3 enb38 range2 vb3 vc3 vdd vss hydrac_cell
xc39 outp outn lp4 ln4 enb39 range2 vb4 vc4 vdd vss hydrac_cell
xc40 outp outn lp4 ln4 enb40 range2 vb4 vc4 vdd vss hydrac_cell
xc41 outp outn lp4 ln4 enb41 range2 vb4 vc4 vdd vss hydrac_cell
xc42 outp outn lp4 ln4 enb42 range2 vb4 vc4 vdd vss hydrac_cell
xc43 outp outn lp4 ln4 enb43 range2 vb4 vc4 vdd vss hydrac_cell
xc44 outp outn lp4 ln4 enb44 range2 vb4 vc4 vdd vss hydrac_cell
xc45 outp outn lp4 ln4 enb45 range2 vb4 vc4 vdd vss hydrac_cell
xc46 outp outn lp4 ln4 enb46 range2 vb4 vc4 vdd vss hydrac_cell
xc47 outp outn lp4 ln4 enb47 range2 vb4 vc4 vdd vss hydrac_cell
xc48 outp outn lp4 ln4 enb48 range3 vb4 vc4 vdd vss hydrac_cell
xc49 outp outn lp4 ln4 enb49 range3 vb4 vc4 vdd vss hydrac_cell
xc50 outp outn lp4 ln4 enb50 range3 vb4 vc4 vdd vss hydrac_cell
xc51 outp outn lp4 ln4 enb51 range3 vb4 vc4 vdd vss hydrac_cell
xc52 outp outn lp5 ln5 enb52 range3 vb5 vc5 vdd vss hydrac_cell
xc53 outp outn lp5 ln5 enb53 range3 vb5 vc5 vdd vss hydrac_cell
xc54 outp outn lp5 ln5 enb54 range3 vb5 vc5 vdd vss hydrac_cell
xc55 outp outn lp5 ln5 enb55 range3 vb5 vc5 vdd vss hydrac_cell
xc56 outp outn lp5 ln5 enb56 range3 vb5 vc5 vdd vss hydrac_cell
xc57 outp outn lp5 ln5 enb57 range3 vb5 vc5 vdd vss hydrac_cell
xc58 outp outn lp5 ln5 enb58 range3 vb5 vc5 vdd vss hydrac_cell
xc59 outp outn lp5 ln5 enb59 range3 vb5 vc5 vdd vss hydrac_cell
xc60 outp outn lp5 ln5 enb60 range3 vb5 vc5 vdd vss hydrac_cell
xc61 outp outn lp5 ln5 enb61 range3 vb5 vc5 vdd vss hydrac_cell
xc62 outp outn lp5 ln5 enb62 range3 vb5 vc5 vdd vss hydrac_cell

.ends hydrac_array
