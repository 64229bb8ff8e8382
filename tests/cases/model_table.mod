* fixed table for the model's own test: each low-range point doubles the
* frequency, the high range climbs by 30 MHz a point, and the rejection is
* a zero and two poles with a known magnitude at 1 MHz
.model oliro_fit oliro (vnom=1.8
+ v0_0=0.40 v0_1=0.44 v0_2=0.49 v0_3=0.55 v0_4=0.63 v0_5=0.75 v0_6=0.95 v0_7=1.30
+ v1_0=0.400 v1_1=0.529 v1_2=0.657 v1_3=0.786 v1_4=0.914 v1_5=1.043 v1_6=1.171 v1_7=1.300
+ lf0_0=13.815511 lf0_1=14.508658 lf0_2=15.201805 lf0_3=15.894952
+ lf0_4=16.588099 lf0_5=17.281246 lf0_6=17.974394 lf0_7=18.667541
+ lf1_0=18.420681 lf1_1=18.683045 lf1_2=18.890684 lf1_3=19.062535
+ lf1_4=19.209138 lf1_5=19.336971 lf1_6=19.450300 lf1_7=19.552083
+ kr0_lo=0.5 kr0_hi=0.3 kr1_lo=0.8 kr1_hi=0.5
+ ra0=0.01 ra1=0.1 ra2=0 rb1=0.2 rb2=0.001)
