* Common-mode references vcm = 0.5 VDD and vcmi = 0.4 VDD, and vlift = 0.1 VDD

.subckt reference vcm vcmi vlift vdd vss

* divider, ten matched rhigh units
* 100 kOhm each, 1 MOhm and 1.2 uA in all at 1.2 V
xrtop1 vdd tap1 vss rhigh w=0.5u l=31u
xrtop2 tap1 tap2 vss rhigh w=0.5u l=31u
xrtop3 tap2 tap3 vss rhigh w=0.5u l=31u
xrtop4 tap3 tap4 vss rhigh w=0.5u l=31u
xrtop5 tap4 vcm vss rhigh w=0.5u l=31u
xrmid vcm vcmi vss rhigh w=0.5u l=31u
xrbot1 vcmi tap6 vss rhigh w=0.5u l=31u
xrbot2 tap6 tap7 vss rhigh w=0.5u l=31u
xrbot3 tap7 vlift vss rhigh w=0.5u l=31u
* vlift, source of the leakage twin's NMOS stacks in sc1, 90 kOhm
xrbot4 vlift vss vss rhigh w=0.5u l=31u

* vcm decoupling
* The capacitors are split between vdd and vss in the divider's own ratio. The
* outputs then follow a supply ramp at once instead of after the divider's
* 3 us time constant, and vdd noise reaches them as it would at DC.
* 5 + 5 units of 1.35 pF, 13.5 pF on vcm
xcvcm_up1 vcm vdd cap_cmim w=30u l=30u
xcvcm_up2 vcm vdd cap_cmim w=30u l=30u
xcvcm_up3 vcm vdd cap_cmim w=30u l=30u
xcvcm_up4 vcm vdd cap_cmim w=30u l=30u
xcvcm_up5 vcm vdd cap_cmim w=30u l=30u
xcvcm_dn1 vcm vss cap_cmim w=30u l=30u
xcvcm_dn2 vcm vss cap_cmim w=30u l=30u
xcvcm_dn3 vcm vss cap_cmim w=30u l=30u
xcvcm_dn4 vcm vss cap_cmim w=30u l=30u
xcvcm_dn5 vcm vss cap_cmim w=30u l=30u

* vcmi decoupling
* takes the Cs1 top-plate charge, so 6 + 9 units for the 0.4 ratio, 20 pF
xcvcmi_up1 vcmi vdd cap_cmim w=30u l=30u
xcvcmi_up2 vcmi vdd cap_cmim w=30u l=30u
xcvcmi_up3 vcmi vdd cap_cmim w=30u l=30u
xcvcmi_up4 vcmi vdd cap_cmim w=30u l=30u
xcvcmi_up5 vcmi vdd cap_cmim w=30u l=30u
xcvcmi_up6 vcmi vdd cap_cmim w=30u l=30u
xcvcmi_dn1 vcmi vss cap_cmim w=30u l=30u
xcvcmi_dn2 vcmi vss cap_cmim w=30u l=30u
xcvcmi_dn3 vcmi vss cap_cmim w=30u l=30u
xcvcmi_dn4 vcmi vss cap_cmim w=30u l=30u
xcvcmi_dn5 vcmi vss cap_cmim w=30u l=30u
xcvcmi_dn6 vcmi vss cap_cmim w=30u l=30u
xcvcmi_dn7 vcmi vss cap_cmim w=30u l=30u
xcvcmi_dn8 vcmi vss cap_cmim w=30u l=30u
xcvcmi_dn9 vcmi vss cap_cmim w=30u l=30u

.ends reference
