* series tones between the rail and the divider's top, whole MHz so that a
* 2 us window holds whole periods of each; benches/loop.tcl reads this list.
* The phases are scattered because tones that start in phase add to a sharp
* burst every microsecond, which slews the error amplifier. Tones from
* 53 MHz up are 8 mV, because there the rail's answer is small and the lines
* of a ring running near 10 MHz, modulated by the low tones, would otherwise
* mask it.
.subckt tones SENSE RETURN
vtone1 SENSE tone1 sin(0 2m 1meg 0 0 138)
vtone2 tone1 tone2 sin(0 2m 2meg 0 0 355)
vtone3 tone2 tone3 sin(0 2m 3meg 0 0 146)
vtone4 tone3 tone4 sin(0 2m 5meg 0 0 108)
vtone5 tone4 tone5 sin(0 2m 7meg 0 0 293)
vtone6 tone5 tone6 sin(0 2m 10meg 0 0 168)
vtone7 tone6 tone7 sin(0 2m 13meg 0 0 98)
vtone8 tone7 tone8 sin(0 2m 17meg 0 0 103)
vtone9 tone8 tone9 sin(0 2m 21meg 0 0 341)
vtone10 tone9 tone10 sin(0 2m 26meg 0 0 346)
vtone11 tone10 tone11 sin(0 2m 31meg 0 0 233)
vtone12 tone11 tone12 sin(0 2m 37meg 0 0 100)
vtone13 tone12 tone13 sin(0 2m 44meg 0 0 256)
vtone14 tone13 tone14 sin(0 8m 53meg 0 0 78)
vtone15 tone14 tone15 sin(0 8m 64meg 0 0 116)
vtone16 tone15 tone16 sin(0 8m 77meg 0 0 195)
vtone17 tone16 tone17 sin(0 8m 93meg 0 0 144)
vtone18 tone17 tone18 sin(0 8m 112meg 0 0 126)
vtone19 tone18 tone19 sin(0 8m 135meg 0 0 351)
vtone20 tone19 tone20 sin(0 8m 163meg 0 0 61)
vtone21 tone20 tone21 sin(0 8m 197meg 0 0 221)
vtone22 tone21 tone22 sin(0 8m 238meg 0 0 14)
vtone23 tone22 tone23 sin(0 8m 287meg 0 0 33)
vtone24 tone23 tone24 sin(0 8m 347meg 0 0 76)
vtone25 tone24 tone25 sin(0 8m 419meg 0 0 357)
vtone26 tone25 tone26 sin(0 8m 506meg 0 0 262)
vtone27 tone26 tone27 sin(0 8m 611meg 0 0 312)
vtone28 tone27 RETURN sin(0 8m 738meg 0 0 18)
.ends tones
