* inuslope row analog top: one ramp for 256 columns, typed out by cells/gen_inuslope_array.py

* one 640 um section of the ramp line, the columns' bias and reference lines and the rails
* ramp line: met4, 3 um wide, 0.047 ohm/sq, 8.4 aF/um2 and 36.7 aF/um to substrate
* bias line: met2, 1 um wide, 0.125 ohm/sq
* reference line: met2, 4 um wide, so the far columns end auto-zero within 1 mV of the near ones
* vdda and vssa: met5 straps, 40 um wide, on the kit's metal model, so they follow the
* resistance corners and the temperature (about 3.5 ohm end to end at tt). Fed at both ends,
* the row's 3.5 mA lifts vssa mid-row by I R / 8, about 1.7 mV at tt, and the tails there,
* biased from the head's ground, run about 1.3% under those at the first tap: the budget is 3%.
.subckt row_section vdda_in vdda_out vssa_in vssa_out line_in line_out nbc_in nbc_out
+ vrefc_in vrefc_out
Rvdda vdda_in vdda_out sky130_fd_pr__res_generic_m5 w=40 l=640
Rvssa vssa_in vssa_out sky130_fd_pr__res_generic_m5 w=40 l=640
Rline line_in line_out 10
Cw_line line_out vssa_out 64f
Rnbc nbc_in nbc_out 80
Cw_nbc nbc_out vssa_out 45f
Rvrefc vrefc_in vrefc_out 20
Cw_vrefc vrefc_out vssa_out 90f
.ends

* the row's wiring, head end (tap 0) to far end (tap 8), a tap at the end of each
* section, where that section's columns sit. The rails' far-end pins are tap 8's, so
* the lump of the last section's columns sits on them: with the lumps at the section ends and
* pins at both ends, the mid-row rise equals that of columns spread evenly, I R / 8.
.subckt row_line vdda0 vssa0 line0 nbc0 vrefc0 vdda1 vssa1 line1
+ nbc1 vrefc1 vdda2 vssa2 line2 nbc2 vrefc2 vdda3
+ vssa3 line3 nbc3 vrefc3 vdda4 vssa4 line4 nbc4
+ vrefc4 vdda5 vssa5 line5 nbc5 vrefc5 vdda6 vssa6
+ line6 nbc6 vrefc6 vdda7 vssa7 line7 nbc7 vrefc7
+ vdda8 vssa8 line8 nbc8 vrefc8
Xs1 vdda0 vdda1 vssa0 vssa1 line0 line1 nbc0 nbc1
+ vrefc0 vrefc1 row_section
Xs2 vdda1 vdda2 vssa1 vssa2 line1 line2 nbc1 nbc2
+ vrefc1 vrefc2 row_section
Xs3 vdda2 vdda3 vssa2 vssa3 line2 line3 nbc2 nbc3
+ vrefc2 vrefc3 row_section
Xs4 vdda3 vdda4 vssa3 vssa4 line3 line4 nbc3 nbc4
+ vrefc3 vrefc4 row_section
Xs5 vdda4 vdda5 vssa4 vssa5 line4 line5 nbc4 nbc5
+ vrefc4 vrefc5 row_section
Xs6 vdda5 vdda6 vssa5 vssa6 line5 line6 nbc5 nbc6
+ vrefc5 vrefc6 row_section
Xs7 vdda6 vdda7 vssa6 vssa7 line6 line7 nbc6 nbc7
+ vrefc6 vrefc7 row_section
Xs8 vdda7 vdda8 vssa7 vssa8 line7 line8 nbc7 nbc8
+ vrefc7 vrefc8 row_section
.ends

* shared part of the row: bias, ramp core, line driver, and the columns' bias and reference
* The driver closes the core's integrator loop from sum, so the core's op-amp output is tied
* to vdda and that op-amp rests in a known state. The driver's output (drive) and the core's
* ramp pin are joined at the top, so a bench can meter the dac current or open the loop
* between them, and sum is a port for the loop bench's dc path, as on the core.
* The driver has a supply port of its own, joined to vdda at the top, for its current.
.subckt row_head vdda vdda_line vssa iref vref rst t5 t4 t3 t2 t1 t0 sum drive ramp line
+ nbc vrefc
Xbias vssa iref nb isnk bias
Xcore vdda vssa iref nb isnk vref rst t5 t4 t3 t2 t1 t0 sum vdda ramp ramp_core
Xdriver vdda_line vssa iref nb vref sum drive line ramp_driver
Xcbias vdda vssa iref nb nbc column_bias
Xcref vdda vssa iref nb vref vrefc column_ref

* wire loads: bias lines across the head, the driver's output to the core's ramp pin
Cw_nb nb vssa 30f
Cw_iref iref vssa 30f
Cw_drive drive vssa 50f
.ends

* supply pins at both ends of the row: vdda and vssa at the head, vdda_end and vssa_end at the
* far end, joined by the chip's grid
.subckt inuslope_array vdda vssa vdda_end vssa_end iref vref t5 t4 t3 t2 t1 t0 az ramp_rst ramp
+ vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7
+ vin8 vin9 vin10 vin11 vin12 vin13 vin14 vin15
+ vin16 vin17 vin18 vin19 vin20 vin21 vin22 vin23
+ vin24 vin25 vin26 vin27 vin28 vin29 vin30 vin31
+ vin32 vin33 vin34 vin35 vin36 vin37 vin38 vin39
+ vin40 vin41 vin42 vin43 vin44 vin45 vin46 vin47
+ vin48 vin49 vin50 vin51 vin52 vin53 vin54 vin55
+ vin56 vin57 vin58 vin59 vin60 vin61 vin62 vin63
+ vin64 vin65 vin66 vin67 vin68 vin69 vin70 vin71
+ vin72 vin73 vin74 vin75 vin76 vin77 vin78 vin79
+ vin80 vin81 vin82 vin83 vin84 vin85 vin86 vin87
+ vin88 vin89 vin90 vin91 vin92 vin93 vin94 vin95
+ vin96 vin97 vin98 vin99 vin100 vin101 vin102 vin103
+ vin104 vin105 vin106 vin107 vin108 vin109 vin110 vin111
+ vin112 vin113 vin114 vin115 vin116 vin117 vin118 vin119
+ vin120 vin121 vin122 vin123 vin124 vin125 vin126 vin127
+ vin128 vin129 vin130 vin131 vin132 vin133 vin134 vin135
+ vin136 vin137 vin138 vin139 vin140 vin141 vin142 vin143
+ vin144 vin145 vin146 vin147 vin148 vin149 vin150 vin151
+ vin152 vin153 vin154 vin155 vin156 vin157 vin158 vin159
+ vin160 vin161 vin162 vin163 vin164 vin165 vin166 vin167
+ vin168 vin169 vin170 vin171 vin172 vin173 vin174 vin175
+ vin176 vin177 vin178 vin179 vin180 vin181 vin182 vin183
+ vin184 vin185 vin186 vin187 vin188 vin189 vin190 vin191
+ vin192 vin193 vin194 vin195 vin196 vin197 vin198 vin199
+ vin200 vin201 vin202 vin203 vin204 vin205 vin206 vin207
+ vin208 vin209 vin210 vin211 vin212 vin213 vin214 vin215
+ vin216 vin217 vin218 vin219 vin220 vin221 vin222 vin223
+ vin224 vin225 vin226 vin227 vin228 vin229 vin230 vin231
+ vin232 vin233 vin234 vin235 vin236 vin237 vin238 vin239
+ vin240 vin241 vin242 vin243 vin244 vin245 vin246 vin247
+ vin248 vin249 vin250 vin251 vin252 vin253 vin254 vin255
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7
+ cmp8 cmp9 cmp10 cmp11 cmp12 cmp13 cmp14 cmp15
+ cmp16 cmp17 cmp18 cmp19 cmp20 cmp21 cmp22 cmp23
+ cmp24 cmp25 cmp26 cmp27 cmp28 cmp29 cmp30 cmp31
+ cmp32 cmp33 cmp34 cmp35 cmp36 cmp37 cmp38 cmp39
+ cmp40 cmp41 cmp42 cmp43 cmp44 cmp45 cmp46 cmp47
+ cmp48 cmp49 cmp50 cmp51 cmp52 cmp53 cmp54 cmp55
+ cmp56 cmp57 cmp58 cmp59 cmp60 cmp61 cmp62 cmp63
+ cmp64 cmp65 cmp66 cmp67 cmp68 cmp69 cmp70 cmp71
+ cmp72 cmp73 cmp74 cmp75 cmp76 cmp77 cmp78 cmp79
+ cmp80 cmp81 cmp82 cmp83 cmp84 cmp85 cmp86 cmp87
+ cmp88 cmp89 cmp90 cmp91 cmp92 cmp93 cmp94 cmp95
+ cmp96 cmp97 cmp98 cmp99 cmp100 cmp101 cmp102 cmp103
+ cmp104 cmp105 cmp106 cmp107 cmp108 cmp109 cmp110 cmp111
+ cmp112 cmp113 cmp114 cmp115 cmp116 cmp117 cmp118 cmp119
+ cmp120 cmp121 cmp122 cmp123 cmp124 cmp125 cmp126 cmp127
+ cmp128 cmp129 cmp130 cmp131 cmp132 cmp133 cmp134 cmp135
+ cmp136 cmp137 cmp138 cmp139 cmp140 cmp141 cmp142 cmp143
+ cmp144 cmp145 cmp146 cmp147 cmp148 cmp149 cmp150 cmp151
+ cmp152 cmp153 cmp154 cmp155 cmp156 cmp157 cmp158 cmp159
+ cmp160 cmp161 cmp162 cmp163 cmp164 cmp165 cmp166 cmp167
+ cmp168 cmp169 cmp170 cmp171 cmp172 cmp173 cmp174 cmp175
+ cmp176 cmp177 cmp178 cmp179 cmp180 cmp181 cmp182 cmp183
+ cmp184 cmp185 cmp186 cmp187 cmp188 cmp189 cmp190 cmp191
+ cmp192 cmp193 cmp194 cmp195 cmp196 cmp197 cmp198 cmp199
+ cmp200 cmp201 cmp202 cmp203 cmp204 cmp205 cmp206 cmp207
+ cmp208 cmp209 cmp210 cmp211 cmp212 cmp213 cmp214 cmp215
+ cmp216 cmp217 cmp218 cmp219 cmp220 cmp221 cmp222 cmp223
+ cmp224 cmp225 cmp226 cmp227 cmp228 cmp229 cmp230 cmp231
+ cmp232 cmp233 cmp234 cmp235 cmp236 cmp237 cmp238 cmp239
+ cmp240 cmp241 cmp242 cmp243 cmp244 cmp245 cmp246 cmp247
+ cmp248 cmp249 cmp250 cmp251 cmp252 cmp253 cmp254 cmp255
Xhead vdda vdda vssa iref vref ramp_rst t5 t4 t3 t2 t1 t0 sum ramp ramp line0 nbc0 vrefc0
+ row_head
Xline vdda vssa line0 nbc0 vrefc0 vdda1 vssa1 line1
+ nbc1 vrefc1 vdda2 vssa2 line2 nbc2 vrefc2 vdda3
+ vssa3 line3 nbc3 vrefc3 vdda4 vssa4 line4 nbc4
+ vrefc4 vdda5 vssa5 line5 nbc5 vrefc5 vdda6 vssa6
+ line6 nbc6 vrefc6 vdda7 vssa7 line7 nbc7 vrefc7
+ vdda_end vssa_end line8 nbc8 vrefc8
+ row_line

* wire loads: control lines along the row, about 3 fF a column
Cw_az az vssa 768f
Cw_rst ramp_rst vssa 20f

* columns, 32 on each section's tap
Xcol0 vdda1 vssa1 iref nbc1 vrefc1 vin0 line1 az cmp0 comparator
Xcol1 vdda1 vssa1 iref nbc1 vrefc1 vin1 line1 az cmp1 comparator
Xcol2 vdda1 vssa1 iref nbc1 vrefc1 vin2 line1 az cmp2 comparator
Xcol3 vdda1 vssa1 iref nbc1 vrefc1 vin3 line1 az cmp3 comparator
Xcol4 vdda1 vssa1 iref nbc1 vrefc1 vin4 line1 az cmp4 comparator
Xcol5 vdda1 vssa1 iref nbc1 vrefc1 vin5 line1 az cmp5 comparator
Xcol6 vdda1 vssa1 iref nbc1 vrefc1 vin6 line1 az cmp6 comparator
Xcol7 vdda1 vssa1 iref nbc1 vrefc1 vin7 line1 az cmp7 comparator
Xcol8 vdda1 vssa1 iref nbc1 vrefc1 vin8 line1 az cmp8 comparator
Xcol9 vdda1 vssa1 iref nbc1 vrefc1 vin9 line1 az cmp9 comparator
Xcol10 vdda1 vssa1 iref nbc1 vrefc1 vin10 line1 az cmp10 comparator
Xcol11 vdda1 vssa1 iref nbc1 vrefc1 vin11 line1 az cmp11 comparator
Xcol12 vdda1 vssa1 iref nbc1 vrefc1 vin12 line1 az cmp12 comparator
Xcol13 vdda1 vssa1 iref nbc1 vrefc1 vin13 line1 az cmp13 comparator
Xcol14 vdda1 vssa1 iref nbc1 vrefc1 vin14 line1 az cmp14 comparator
Xcol15 vdda1 vssa1 iref nbc1 vrefc1 vin15 line1 az cmp15 comparator
Xcol16 vdda1 vssa1 iref nbc1 vrefc1 vin16 line1 az cmp16 comparator
Xcol17 vdda1 vssa1 iref nbc1 vrefc1 vin17 line1 az cmp17 comparator
Xcol18 vdda1 vssa1 iref nbc1 vrefc1 vin18 line1 az cmp18 comparator
Xcol19 vdda1 vssa1 iref nbc1 vrefc1 vin19 line1 az cmp19 comparator
Xcol20 vdda1 vssa1 iref nbc1 vrefc1 vin20 line1 az cmp20 comparator
Xcol21 vdda1 vssa1 iref nbc1 vrefc1 vin21 line1 az cmp21 comparator
Xcol22 vdda1 vssa1 iref nbc1 vrefc1 vin22 line1 az cmp22 comparator
Xcol23 vdda1 vssa1 iref nbc1 vrefc1 vin23 line1 az cmp23 comparator
Xcol24 vdda1 vssa1 iref nbc1 vrefc1 vin24 line1 az cmp24 comparator
Xcol25 vdda1 vssa1 iref nbc1 vrefc1 vin25 line1 az cmp25 comparator
Xcol26 vdda1 vssa1 iref nbc1 vrefc1 vin26 line1 az cmp26 comparator
Xcol27 vdda1 vssa1 iref nbc1 vrefc1 vin27 line1 az cmp27 comparator
Xcol28 vdda1 vssa1 iref nbc1 vrefc1 vin28 line1 az cmp28 comparator
Xcol29 vdda1 vssa1 iref nbc1 vrefc1 vin29 line1 az cmp29 comparator
Xcol30 vdda1 vssa1 iref nbc1 vrefc1 vin30 line1 az cmp30 comparator
Xcol31 vdda1 vssa1 iref nbc1 vrefc1 vin31 line1 az cmp31 comparator
Xcol32 vdda2 vssa2 iref nbc2 vrefc2 vin32 line2 az cmp32 comparator
Xcol33 vdda2 vssa2 iref nbc2 vrefc2 vin33 line2 az cmp33 comparator
Xcol34 vdda2 vssa2 iref nbc2 vrefc2 vin34 line2 az cmp34 comparator
Xcol35 vdda2 vssa2 iref nbc2 vrefc2 vin35 line2 az cmp35 comparator
Xcol36 vdda2 vssa2 iref nbc2 vrefc2 vin36 line2 az cmp36 comparator
Xcol37 vdda2 vssa2 iref nbc2 vrefc2 vin37 line2 az cmp37 comparator
Xcol38 vdda2 vssa2 iref nbc2 vrefc2 vin38 line2 az cmp38 comparator
Xcol39 vdda2 vssa2 iref nbc2 vrefc2 vin39 line2 az cmp39 comparator
Xcol40 vdda2 vssa2 iref nbc2 vrefc2 vin40 line2 az cmp40 comparator
Xcol41 vdda2 vssa2 iref nbc2 vrefc2 vin41 line2 az cmp41 comparator
Xcol42 vdda2 vssa2 iref nbc2 vrefc2 vin42 line2 az cmp42 comparator
Xcol43 vdda2 vssa2 iref nbc2 vrefc2 vin43 line2 az cmp43 comparator
Xcol44 vdda2 vssa2 iref nbc2 vrefc2 vin44 line2 az cmp44 comparator
Xcol45 vdda2 vssa2 iref nbc2 vrefc2 vin45 line2 az cmp45 comparator
Xcol46 vdda2 vssa2 iref nbc2 vrefc2 vin46 line2 az cmp46 comparator
Xcol47 vdda2 vssa2 iref nbc2 vrefc2 vin47 line2 az cmp47 comparator
Xcol48 vdda2 vssa2 iref nbc2 vrefc2 vin48 line2 az cmp48 comparator
Xcol49 vdda2 vssa2 iref nbc2 vrefc2 vin49 line2 az cmp49 comparator
Xcol50 vdda2 vssa2 iref nbc2 vrefc2 vin50 line2 az cmp50 comparator
Xcol51 vdda2 vssa2 iref nbc2 vrefc2 vin51 line2 az cmp51 comparator
Xcol52 vdda2 vssa2 iref nbc2 vrefc2 vin52 line2 az cmp52 comparator
Xcol53 vdda2 vssa2 iref nbc2 vrefc2 vin53 line2 az cmp53 comparator
Xcol54 vdda2 vssa2 iref nbc2 vrefc2 vin54 line2 az cmp54 comparator
Xcol55 vdda2 vssa2 iref nbc2 vrefc2 vin55 line2 az cmp55 comparator
Xcol56 vdda2 vssa2 iref nbc2 vrefc2 vin56 line2 az cmp56 comparator
Xcol57 vdda2 vssa2 iref nbc2 vrefc2 vin57 line2 az cmp57 comparator
Xcol58 vdda2 vssa2 iref nbc2 vrefc2 vin58 line2 az cmp58 comparator
Xcol59 vdda2 vssa2 iref nbc2 vrefc2 vin59 line2 az cmp59 comparator
Xcol60 vdda2 vssa2 iref nbc2 vrefc2 vin60 line2 az cmp60 comparator
Xcol61 vdda2 vssa2 iref nbc2 vrefc2 vin61 line2 az cmp61 comparator
Xcol62 vdda2 vssa2 iref nbc2 vrefc2 vin62 line2 az cmp62 comparator
Xcol63 vdda2 vssa2 iref nbc2 vrefc2 vin63 line2 az cmp63 comparator
Xcol64 vdda3 vssa3 iref nbc3 vrefc3 vin64 line3 az cmp64 comparator
Xcol65 vdda3 vssa3 iref nbc3 vrefc3 vin65 line3 az cmp65 comparator
Xcol66 vdda3 vssa3 iref nbc3 vrefc3 vin66 line3 az cmp66 comparator
Xcol67 vdda3 vssa3 iref nbc3 vrefc3 vin67 line3 az cmp67 comparator
Xcol68 vdda3 vssa3 iref nbc3 vrefc3 vin68 line3 az cmp68 comparator
Xcol69 vdda3 vssa3 iref nbc3 vrefc3 vin69 line3 az cmp69 comparator
Xcol70 vdda3 vssa3 iref nbc3 vrefc3 vin70 line3 az cmp70 comparator
Xcol71 vdda3 vssa3 iref nbc3 vrefc3 vin71 line3 az cmp71 comparator
Xcol72 vdda3 vssa3 iref nbc3 vrefc3 vin72 line3 az cmp72 comparator
Xcol73 vdda3 vssa3 iref nbc3 vrefc3 vin73 line3 az cmp73 comparator
Xcol74 vdda3 vssa3 iref nbc3 vrefc3 vin74 line3 az cmp74 comparator
Xcol75 vdda3 vssa3 iref nbc3 vrefc3 vin75 line3 az cmp75 comparator
Xcol76 vdda3 vssa3 iref nbc3 vrefc3 vin76 line3 az cmp76 comparator
Xcol77 vdda3 vssa3 iref nbc3 vrefc3 vin77 line3 az cmp77 comparator
Xcol78 vdda3 vssa3 iref nbc3 vrefc3 vin78 line3 az cmp78 comparator
Xcol79 vdda3 vssa3 iref nbc3 vrefc3 vin79 line3 az cmp79 comparator
Xcol80 vdda3 vssa3 iref nbc3 vrefc3 vin80 line3 az cmp80 comparator
Xcol81 vdda3 vssa3 iref nbc3 vrefc3 vin81 line3 az cmp81 comparator
Xcol82 vdda3 vssa3 iref nbc3 vrefc3 vin82 line3 az cmp82 comparator
Xcol83 vdda3 vssa3 iref nbc3 vrefc3 vin83 line3 az cmp83 comparator
Xcol84 vdda3 vssa3 iref nbc3 vrefc3 vin84 line3 az cmp84 comparator
Xcol85 vdda3 vssa3 iref nbc3 vrefc3 vin85 line3 az cmp85 comparator
Xcol86 vdda3 vssa3 iref nbc3 vrefc3 vin86 line3 az cmp86 comparator
Xcol87 vdda3 vssa3 iref nbc3 vrefc3 vin87 line3 az cmp87 comparator
Xcol88 vdda3 vssa3 iref nbc3 vrefc3 vin88 line3 az cmp88 comparator
Xcol89 vdda3 vssa3 iref nbc3 vrefc3 vin89 line3 az cmp89 comparator
Xcol90 vdda3 vssa3 iref nbc3 vrefc3 vin90 line3 az cmp90 comparator
Xcol91 vdda3 vssa3 iref nbc3 vrefc3 vin91 line3 az cmp91 comparator
Xcol92 vdda3 vssa3 iref nbc3 vrefc3 vin92 line3 az cmp92 comparator
Xcol93 vdda3 vssa3 iref nbc3 vrefc3 vin93 line3 az cmp93 comparator
Xcol94 vdda3 vssa3 iref nbc3 vrefc3 vin94 line3 az cmp94 comparator
Xcol95 vdda3 vssa3 iref nbc3 vrefc3 vin95 line3 az cmp95 comparator
Xcol96 vdda4 vssa4 iref nbc4 vrefc4 vin96 line4 az cmp96 comparator
Xcol97 vdda4 vssa4 iref nbc4 vrefc4 vin97 line4 az cmp97 comparator
Xcol98 vdda4 vssa4 iref nbc4 vrefc4 vin98 line4 az cmp98 comparator
Xcol99 vdda4 vssa4 iref nbc4 vrefc4 vin99 line4 az cmp99 comparator
Xcol100 vdda4 vssa4 iref nbc4 vrefc4 vin100 line4 az cmp100 comparator
Xcol101 vdda4 vssa4 iref nbc4 vrefc4 vin101 line4 az cmp101 comparator
Xcol102 vdda4 vssa4 iref nbc4 vrefc4 vin102 line4 az cmp102 comparator
Xcol103 vdda4 vssa4 iref nbc4 vrefc4 vin103 line4 az cmp103 comparator
Xcol104 vdda4 vssa4 iref nbc4 vrefc4 vin104 line4 az cmp104 comparator
Xcol105 vdda4 vssa4 iref nbc4 vrefc4 vin105 line4 az cmp105 comparator
Xcol106 vdda4 vssa4 iref nbc4 vrefc4 vin106 line4 az cmp106 comparator
Xcol107 vdda4 vssa4 iref nbc4 vrefc4 vin107 line4 az cmp107 comparator
Xcol108 vdda4 vssa4 iref nbc4 vrefc4 vin108 line4 az cmp108 comparator
Xcol109 vdda4 vssa4 iref nbc4 vrefc4 vin109 line4 az cmp109 comparator
Xcol110 vdda4 vssa4 iref nbc4 vrefc4 vin110 line4 az cmp110 comparator
Xcol111 vdda4 vssa4 iref nbc4 vrefc4 vin111 line4 az cmp111 comparator
Xcol112 vdda4 vssa4 iref nbc4 vrefc4 vin112 line4 az cmp112 comparator
Xcol113 vdda4 vssa4 iref nbc4 vrefc4 vin113 line4 az cmp113 comparator
Xcol114 vdda4 vssa4 iref nbc4 vrefc4 vin114 line4 az cmp114 comparator
Xcol115 vdda4 vssa4 iref nbc4 vrefc4 vin115 line4 az cmp115 comparator
Xcol116 vdda4 vssa4 iref nbc4 vrefc4 vin116 line4 az cmp116 comparator
Xcol117 vdda4 vssa4 iref nbc4 vrefc4 vin117 line4 az cmp117 comparator
Xcol118 vdda4 vssa4 iref nbc4 vrefc4 vin118 line4 az cmp118 comparator
Xcol119 vdda4 vssa4 iref nbc4 vrefc4 vin119 line4 az cmp119 comparator
Xcol120 vdda4 vssa4 iref nbc4 vrefc4 vin120 line4 az cmp120 comparator
Xcol121 vdda4 vssa4 iref nbc4 vrefc4 vin121 line4 az cmp121 comparator
Xcol122 vdda4 vssa4 iref nbc4 vrefc4 vin122 line4 az cmp122 comparator
Xcol123 vdda4 vssa4 iref nbc4 vrefc4 vin123 line4 az cmp123 comparator
Xcol124 vdda4 vssa4 iref nbc4 vrefc4 vin124 line4 az cmp124 comparator
Xcol125 vdda4 vssa4 iref nbc4 vrefc4 vin125 line4 az cmp125 comparator
Xcol126 vdda4 vssa4 iref nbc4 vrefc4 vin126 line4 az cmp126 comparator
Xcol127 vdda4 vssa4 iref nbc4 vrefc4 vin127 line4 az cmp127 comparator
Xcol128 vdda5 vssa5 iref nbc5 vrefc5 vin128 line5 az cmp128 comparator
Xcol129 vdda5 vssa5 iref nbc5 vrefc5 vin129 line5 az cmp129 comparator
Xcol130 vdda5 vssa5 iref nbc5 vrefc5 vin130 line5 az cmp130 comparator
Xcol131 vdda5 vssa5 iref nbc5 vrefc5 vin131 line5 az cmp131 comparator
Xcol132 vdda5 vssa5 iref nbc5 vrefc5 vin132 line5 az cmp132 comparator
Xcol133 vdda5 vssa5 iref nbc5 vrefc5 vin133 line5 az cmp133 comparator
Xcol134 vdda5 vssa5 iref nbc5 vrefc5 vin134 line5 az cmp134 comparator
Xcol135 vdda5 vssa5 iref nbc5 vrefc5 vin135 line5 az cmp135 comparator
Xcol136 vdda5 vssa5 iref nbc5 vrefc5 vin136 line5 az cmp136 comparator
Xcol137 vdda5 vssa5 iref nbc5 vrefc5 vin137 line5 az cmp137 comparator
Xcol138 vdda5 vssa5 iref nbc5 vrefc5 vin138 line5 az cmp138 comparator
Xcol139 vdda5 vssa5 iref nbc5 vrefc5 vin139 line5 az cmp139 comparator
Xcol140 vdda5 vssa5 iref nbc5 vrefc5 vin140 line5 az cmp140 comparator
Xcol141 vdda5 vssa5 iref nbc5 vrefc5 vin141 line5 az cmp141 comparator
Xcol142 vdda5 vssa5 iref nbc5 vrefc5 vin142 line5 az cmp142 comparator
Xcol143 vdda5 vssa5 iref nbc5 vrefc5 vin143 line5 az cmp143 comparator
Xcol144 vdda5 vssa5 iref nbc5 vrefc5 vin144 line5 az cmp144 comparator
Xcol145 vdda5 vssa5 iref nbc5 vrefc5 vin145 line5 az cmp145 comparator
Xcol146 vdda5 vssa5 iref nbc5 vrefc5 vin146 line5 az cmp146 comparator
Xcol147 vdda5 vssa5 iref nbc5 vrefc5 vin147 line5 az cmp147 comparator
Xcol148 vdda5 vssa5 iref nbc5 vrefc5 vin148 line5 az cmp148 comparator
Xcol149 vdda5 vssa5 iref nbc5 vrefc5 vin149 line5 az cmp149 comparator
Xcol150 vdda5 vssa5 iref nbc5 vrefc5 vin150 line5 az cmp150 comparator
Xcol151 vdda5 vssa5 iref nbc5 vrefc5 vin151 line5 az cmp151 comparator
Xcol152 vdda5 vssa5 iref nbc5 vrefc5 vin152 line5 az cmp152 comparator
Xcol153 vdda5 vssa5 iref nbc5 vrefc5 vin153 line5 az cmp153 comparator
Xcol154 vdda5 vssa5 iref nbc5 vrefc5 vin154 line5 az cmp154 comparator
Xcol155 vdda5 vssa5 iref nbc5 vrefc5 vin155 line5 az cmp155 comparator
Xcol156 vdda5 vssa5 iref nbc5 vrefc5 vin156 line5 az cmp156 comparator
Xcol157 vdda5 vssa5 iref nbc5 vrefc5 vin157 line5 az cmp157 comparator
Xcol158 vdda5 vssa5 iref nbc5 vrefc5 vin158 line5 az cmp158 comparator
Xcol159 vdda5 vssa5 iref nbc5 vrefc5 vin159 line5 az cmp159 comparator
Xcol160 vdda6 vssa6 iref nbc6 vrefc6 vin160 line6 az cmp160 comparator
Xcol161 vdda6 vssa6 iref nbc6 vrefc6 vin161 line6 az cmp161 comparator
Xcol162 vdda6 vssa6 iref nbc6 vrefc6 vin162 line6 az cmp162 comparator
Xcol163 vdda6 vssa6 iref nbc6 vrefc6 vin163 line6 az cmp163 comparator
Xcol164 vdda6 vssa6 iref nbc6 vrefc6 vin164 line6 az cmp164 comparator
Xcol165 vdda6 vssa6 iref nbc6 vrefc6 vin165 line6 az cmp165 comparator
Xcol166 vdda6 vssa6 iref nbc6 vrefc6 vin166 line6 az cmp166 comparator
Xcol167 vdda6 vssa6 iref nbc6 vrefc6 vin167 line6 az cmp167 comparator
Xcol168 vdda6 vssa6 iref nbc6 vrefc6 vin168 line6 az cmp168 comparator
Xcol169 vdda6 vssa6 iref nbc6 vrefc6 vin169 line6 az cmp169 comparator
Xcol170 vdda6 vssa6 iref nbc6 vrefc6 vin170 line6 az cmp170 comparator
Xcol171 vdda6 vssa6 iref nbc6 vrefc6 vin171 line6 az cmp171 comparator
Xcol172 vdda6 vssa6 iref nbc6 vrefc6 vin172 line6 az cmp172 comparator
Xcol173 vdda6 vssa6 iref nbc6 vrefc6 vin173 line6 az cmp173 comparator
Xcol174 vdda6 vssa6 iref nbc6 vrefc6 vin174 line6 az cmp174 comparator
Xcol175 vdda6 vssa6 iref nbc6 vrefc6 vin175 line6 az cmp175 comparator
Xcol176 vdda6 vssa6 iref nbc6 vrefc6 vin176 line6 az cmp176 comparator
Xcol177 vdda6 vssa6 iref nbc6 vrefc6 vin177 line6 az cmp177 comparator
Xcol178 vdda6 vssa6 iref nbc6 vrefc6 vin178 line6 az cmp178 comparator
Xcol179 vdda6 vssa6 iref nbc6 vrefc6 vin179 line6 az cmp179 comparator
Xcol180 vdda6 vssa6 iref nbc6 vrefc6 vin180 line6 az cmp180 comparator
Xcol181 vdda6 vssa6 iref nbc6 vrefc6 vin181 line6 az cmp181 comparator
Xcol182 vdda6 vssa6 iref nbc6 vrefc6 vin182 line6 az cmp182 comparator
Xcol183 vdda6 vssa6 iref nbc6 vrefc6 vin183 line6 az cmp183 comparator
Xcol184 vdda6 vssa6 iref nbc6 vrefc6 vin184 line6 az cmp184 comparator
Xcol185 vdda6 vssa6 iref nbc6 vrefc6 vin185 line6 az cmp185 comparator
Xcol186 vdda6 vssa6 iref nbc6 vrefc6 vin186 line6 az cmp186 comparator
Xcol187 vdda6 vssa6 iref nbc6 vrefc6 vin187 line6 az cmp187 comparator
Xcol188 vdda6 vssa6 iref nbc6 vrefc6 vin188 line6 az cmp188 comparator
Xcol189 vdda6 vssa6 iref nbc6 vrefc6 vin189 line6 az cmp189 comparator
Xcol190 vdda6 vssa6 iref nbc6 vrefc6 vin190 line6 az cmp190 comparator
Xcol191 vdda6 vssa6 iref nbc6 vrefc6 vin191 line6 az cmp191 comparator
Xcol192 vdda7 vssa7 iref nbc7 vrefc7 vin192 line7 az cmp192 comparator
Xcol193 vdda7 vssa7 iref nbc7 vrefc7 vin193 line7 az cmp193 comparator
Xcol194 vdda7 vssa7 iref nbc7 vrefc7 vin194 line7 az cmp194 comparator
Xcol195 vdda7 vssa7 iref nbc7 vrefc7 vin195 line7 az cmp195 comparator
Xcol196 vdda7 vssa7 iref nbc7 vrefc7 vin196 line7 az cmp196 comparator
Xcol197 vdda7 vssa7 iref nbc7 vrefc7 vin197 line7 az cmp197 comparator
Xcol198 vdda7 vssa7 iref nbc7 vrefc7 vin198 line7 az cmp198 comparator
Xcol199 vdda7 vssa7 iref nbc7 vrefc7 vin199 line7 az cmp199 comparator
Xcol200 vdda7 vssa7 iref nbc7 vrefc7 vin200 line7 az cmp200 comparator
Xcol201 vdda7 vssa7 iref nbc7 vrefc7 vin201 line7 az cmp201 comparator
Xcol202 vdda7 vssa7 iref nbc7 vrefc7 vin202 line7 az cmp202 comparator
Xcol203 vdda7 vssa7 iref nbc7 vrefc7 vin203 line7 az cmp203 comparator
Xcol204 vdda7 vssa7 iref nbc7 vrefc7 vin204 line7 az cmp204 comparator
Xcol205 vdda7 vssa7 iref nbc7 vrefc7 vin205 line7 az cmp205 comparator
Xcol206 vdda7 vssa7 iref nbc7 vrefc7 vin206 line7 az cmp206 comparator
Xcol207 vdda7 vssa7 iref nbc7 vrefc7 vin207 line7 az cmp207 comparator
Xcol208 vdda7 vssa7 iref nbc7 vrefc7 vin208 line7 az cmp208 comparator
Xcol209 vdda7 vssa7 iref nbc7 vrefc7 vin209 line7 az cmp209 comparator
Xcol210 vdda7 vssa7 iref nbc7 vrefc7 vin210 line7 az cmp210 comparator
Xcol211 vdda7 vssa7 iref nbc7 vrefc7 vin211 line7 az cmp211 comparator
Xcol212 vdda7 vssa7 iref nbc7 vrefc7 vin212 line7 az cmp212 comparator
Xcol213 vdda7 vssa7 iref nbc7 vrefc7 vin213 line7 az cmp213 comparator
Xcol214 vdda7 vssa7 iref nbc7 vrefc7 vin214 line7 az cmp214 comparator
Xcol215 vdda7 vssa7 iref nbc7 vrefc7 vin215 line7 az cmp215 comparator
Xcol216 vdda7 vssa7 iref nbc7 vrefc7 vin216 line7 az cmp216 comparator
Xcol217 vdda7 vssa7 iref nbc7 vrefc7 vin217 line7 az cmp217 comparator
Xcol218 vdda7 vssa7 iref nbc7 vrefc7 vin218 line7 az cmp218 comparator
Xcol219 vdda7 vssa7 iref nbc7 vrefc7 vin219 line7 az cmp219 comparator
Xcol220 vdda7 vssa7 iref nbc7 vrefc7 vin220 line7 az cmp220 comparator
Xcol221 vdda7 vssa7 iref nbc7 vrefc7 vin221 line7 az cmp221 comparator
Xcol222 vdda7 vssa7 iref nbc7 vrefc7 vin222 line7 az cmp222 comparator
Xcol223 vdda7 vssa7 iref nbc7 vrefc7 vin223 line7 az cmp223 comparator
Xcol224 vdda_end vssa_end iref nbc8 vrefc8 vin224 line8 az cmp224 comparator
Xcol225 vdda_end vssa_end iref nbc8 vrefc8 vin225 line8 az cmp225 comparator
Xcol226 vdda_end vssa_end iref nbc8 vrefc8 vin226 line8 az cmp226 comparator
Xcol227 vdda_end vssa_end iref nbc8 vrefc8 vin227 line8 az cmp227 comparator
Xcol228 vdda_end vssa_end iref nbc8 vrefc8 vin228 line8 az cmp228 comparator
Xcol229 vdda_end vssa_end iref nbc8 vrefc8 vin229 line8 az cmp229 comparator
Xcol230 vdda_end vssa_end iref nbc8 vrefc8 vin230 line8 az cmp230 comparator
Xcol231 vdda_end vssa_end iref nbc8 vrefc8 vin231 line8 az cmp231 comparator
Xcol232 vdda_end vssa_end iref nbc8 vrefc8 vin232 line8 az cmp232 comparator
Xcol233 vdda_end vssa_end iref nbc8 vrefc8 vin233 line8 az cmp233 comparator
Xcol234 vdda_end vssa_end iref nbc8 vrefc8 vin234 line8 az cmp234 comparator
Xcol235 vdda_end vssa_end iref nbc8 vrefc8 vin235 line8 az cmp235 comparator
Xcol236 vdda_end vssa_end iref nbc8 vrefc8 vin236 line8 az cmp236 comparator
Xcol237 vdda_end vssa_end iref nbc8 vrefc8 vin237 line8 az cmp237 comparator
Xcol238 vdda_end vssa_end iref nbc8 vrefc8 vin238 line8 az cmp238 comparator
Xcol239 vdda_end vssa_end iref nbc8 vrefc8 vin239 line8 az cmp239 comparator
Xcol240 vdda_end vssa_end iref nbc8 vrefc8 vin240 line8 az cmp240 comparator
Xcol241 vdda_end vssa_end iref nbc8 vrefc8 vin241 line8 az cmp241 comparator
Xcol242 vdda_end vssa_end iref nbc8 vrefc8 vin242 line8 az cmp242 comparator
Xcol243 vdda_end vssa_end iref nbc8 vrefc8 vin243 line8 az cmp243 comparator
Xcol244 vdda_end vssa_end iref nbc8 vrefc8 vin244 line8 az cmp244 comparator
Xcol245 vdda_end vssa_end iref nbc8 vrefc8 vin245 line8 az cmp245 comparator
Xcol246 vdda_end vssa_end iref nbc8 vrefc8 vin246 line8 az cmp246 comparator
Xcol247 vdda_end vssa_end iref nbc8 vrefc8 vin247 line8 az cmp247 comparator
Xcol248 vdda_end vssa_end iref nbc8 vrefc8 vin248 line8 az cmp248 comparator
Xcol249 vdda_end vssa_end iref nbc8 vrefc8 vin249 line8 az cmp249 comparator
Xcol250 vdda_end vssa_end iref nbc8 vrefc8 vin250 line8 az cmp250 comparator
Xcol251 vdda_end vssa_end iref nbc8 vrefc8 vin251 line8 az cmp251 comparator
Xcol252 vdda_end vssa_end iref nbc8 vrefc8 vin252 line8 az cmp252 comparator
Xcol253 vdda_end vssa_end iref nbc8 vrefc8 vin253 line8 az cmp253 comparator
Xcol254 vdda_end vssa_end iref nbc8 vrefc8 vin254 line8 az cmp254 comparator
Xcol255 vdda_end vssa_end iref nbc8 vrefc8 vin255 line8 az cmp255 comparator
.ends
