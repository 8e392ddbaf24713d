* ODEPH harvester-charger, top level

.subckt odeph PA PB LIN LX VST GND RANGE

* bias and power-on reset
xref VST GND VBP VBN POR odeph_ref

* attenuator, delay follower and peak comparator (follower loop closed here)
xpeak PA PB RANGE RST VBP VBN VD VD PK VST GND odeph_peak

* current-peak detector, powered in energize only
xzcd LIN LX ZEN ZC VST GND odeph_zcd

* input, clamp and ground switches with drivers and below-ground senses
xsw PA PB LIN LX SA SB GA GB SN VBP VBN BGA BGB VST GND odeph_switch

* active output diode, its latches cleared while LX is low (CLR is not used inside)
xdiode LX ZEN VST GND odeph_diode

* sequencer
xctrl PK ZC LX BGA BGB POR SA SB GA GB SN ZEN RST VST GND odeph_ctrl

.ends odeph
