* Varactor bias selector

.subckt lna_control band band_first vctl first_drive vdd vss

* Divide the supply
XRTOP vdd tap_high vss rppd w=1u l=7.14u b=0         ; 0.1 of 71 squares, 80 uA at 1.32 V with rppd bcs at -40 C
XRMID tap_high tap_low vss rppd w=1u l=57.14u b=0    ; 0.8 of the string
XRBOT tap_low vss vss rppd w=1u l=7.14u b=0          ; matches XRTOP so the taps track

* Invert the band pin
XMINVN band_n band vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; drives about 70 fF of switch gates
XMINVP band_n band vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; balances XMINVN

* Select the strong-inversion tap with band low
XMHIGHN tap_high band_n vctl vss sg13_lv_nmos w=20u l=0.13u ng=8    ; Ron small next to the 1.7 kohm tap
XMHIGHP tap_high band vctl vdd sg13_lv_pmos w=40u l=0.13u ng=16     ; carries the 0.9 vdd tap

* Select the depletion tap with band high
* The taps sit at 0.1 and 0.9 vdd because at ff and 85 C the varactor already
* leaves its depletion floor at 0.15 vdd. The lower tap also settles faster.
XMLOWN tap_low band vctl vss sg13_lv_nmos w=20u l=0.13u ng=8        ; carries the 0.1 vdd tap, sets the 1% settling
XMLOWP tap_low band_n vctl vdd sg13_lv_pmos w=40u l=0.13u ng=16     ; mirrors XMHIGHP

* Decode the first band's state
* first_drive is high only with band low and band_first high, so band high keeps 0.9 GHz.
XMFINVN first_n band_first vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMFINVP first_n band_first vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNORNA first_drive band vss vss sg13_lv_nmos w=1u l=0.13u ng=1       ; drives only the 16 kohm bias of the array
XMNORNB first_drive first_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNORPA norp band vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1            ; two in series, twice the inverter's PMOS
XMNORPB first_drive first_n norp vdd sg13_lv_pmos w=4u l=0.13u ng=1

.ends lna_control
