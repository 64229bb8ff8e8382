* series tones between the rail and the divider's top, whole MHz so that a
* 2 us window holds whole periods of each; benches/loop.tcl reads this list
.subckt tones SENSE RETURN
vtone1 SENSE tone1 sin(0 2m 1meg)
vtone2 tone1 tone2 sin(0 2m 2meg)
vtone3 tone2 tone3 sin(0 2m 3meg)
vtone4 tone3 tone4 sin(0 2m 5meg)
vtone5 tone4 tone5 sin(0 2m 7meg)
vtone6 tone5 tone6 sin(0 2m 10meg)
vtone7 tone6 tone7 sin(0 2m 13meg)
vtone8 tone7 tone8 sin(0 2m 17meg)
vtone9 tone8 tone9 sin(0 2m 21meg)
vtone10 tone9 tone10 sin(0 2m 26meg)
vtone11 tone10 tone11 sin(0 2m 31meg)
vtone12 tone11 tone12 sin(0 2m 37meg)
vtone13 tone12 tone13 sin(0 2m 44meg)
vtone14 tone13 tone14 sin(0 2m 53meg)
vtone15 tone14 tone15 sin(0 2m 64meg)
vtone16 tone15 tone16 sin(0 2m 77meg)
vtone17 tone16 tone17 sin(0 2m 93meg)
vtone18 tone17 tone18 sin(0 2m 112meg)
vtone19 tone18 tone19 sin(0 2m 135meg)
vtone20 tone19 tone20 sin(0 2m 163meg)
vtone21 tone20 tone21 sin(0 2m 197meg)
vtone22 tone21 tone22 sin(0 2m 238meg)
vtone23 tone22 tone23 sin(0 2m 287meg)
vtone24 tone23 tone24 sin(0 2m 347meg)
vtone25 tone24 tone25 sin(0 2m 419meg)
vtone26 tone25 tone26 sin(0 2m 506meg)
vtone27 tone26 tone27 sin(0 2m 611meg)
vtone28 tone27 RETURN sin(0 2m 738meg)
.ends tones
