* Range-switched output mirror

* Junction areas are left at zero, so the kit's models compute them from w and ng.
.subckt output_mirror VDD VSS IOUT GA GB VCPL VCN RH RL

* Switched cascode lines for units 2 to 5
* VCPS is VCPL in the high range and VDD in the low; VCNS is VCN or VSS
xspn VCPS RH VCPL VSS sg13_hv_nmos w=2u l=0.45u $ gate line only
xspp VCPS RL VCPL VDD sg13_hv_pmos w=4u l=0.4u $ gate line only
xspo VCPS RH VDD VDD sg13_hv_pmos w=4u l=0.4u $ pulls the cascodes off
xsnn VCNS RH VCN VSS sg13_hv_nmos w=2u l=0.45u $ gate line only
xsnp VCNS RL VCN VDD sg13_hv_pmos w=4u l=0.4u $ gate line only
xsno VCNS RL VSS VSS sg13_hv_nmos w=2u l=0.45u $ pulls the cascodes off

* Unit 1, always on
* each PMOS copy is 40 um against the 60 um of an OTA3 load, so N/5 = 2/3;
* NMOS mirror w/l 2.8 at the NU density, 355 um2 for the low-range and four-quadrant offset
xpb1 pb1 GB VDD VDD sg13_hv_pmos w=40u l=5u ng=3 $ 2/3 of an OTA3 load, 200 um2
xpbc1 IOUT VCPL pb1 VDD sg13_hv_pmos w=40u l=1u ng=3 $ short cascode
xpa1 pa1 GA VDD VDD sg13_hv_pmos w=40u l=5u ng=3 $ 2/3 of an OTA3 load, 200 um2
xpac1 xn1 VCPL pa1 VDD sg13_hv_pmos w=40u l=1u ng=3 $ short cascode
xnd1 nd1 xn1 VSS VSS sg13_hv_nmos w=31.4u l=11.3u ng=2 $ w/l 2.8, 355 um2
xndc1 xn1 VCN nd1 VSS sg13_hv_nmos w=5.55u l=1u $ w/l 5.6 leaves room for the wide-swing diode
xno1 no1 xn1 VSS VSS sg13_hv_nmos w=31.4u l=11.3u ng=2 $ matches xnd
xnoc1 IOUT VCN no1 VSS sg13_hv_nmos w=5.55u l=1u $ matches xndc

* Unit 2
xpb2 pb2 GB VDD VDD sg13_hv_pmos w=40u l=5u ng=3 $ 2/3 of an OTA3 load, 200 um2
xpbc2 IOUT VCPS pb2 VDD sg13_hv_pmos w=40u l=1u ng=3 $ short cascode
xpa2 pa2 GA VDD VDD sg13_hv_pmos w=40u l=5u ng=3 $ 2/3 of an OTA3 load, 200 um2
xpac2 xn2 VCPS pa2 VDD sg13_hv_pmos w=40u l=1u ng=3 $ short cascode
xnd2 nd2 xn2 VSS VSS sg13_hv_nmos w=31.4u l=11.3u ng=2 $ w/l 2.8, 355 um2
xndc2 xn2 VCNS nd2 VSS sg13_hv_nmos w=5.55u l=1u $ w/l 5.6 leaves room for the wide-swing diode
xno2 no2 xn2 VSS VSS sg13_hv_nmos w=31.4u l=11.3u ng=2 $ matches xnd
xnoc2 IOUT VCNS no2 VSS sg13_hv_nmos w=5.55u l=1u $ matches xndc
xnz2 xn2 RL VSS VSS sg13_hv_nmos w=1u l=0.45u $ ties the idle diode node low

* Unit 3
xpb3 pb3 GB VDD VDD sg13_hv_pmos w=40u l=5u ng=3 $ 2/3 of an OTA3 load, 200 um2
xpbc3 IOUT VCPS pb3 VDD sg13_hv_pmos w=40u l=1u ng=3 $ short cascode
xpa3 pa3 GA VDD VDD sg13_hv_pmos w=40u l=5u ng=3 $ 2/3 of an OTA3 load, 200 um2
xpac3 xn3 VCPS pa3 VDD sg13_hv_pmos w=40u l=1u ng=3 $ short cascode
xnd3 nd3 xn3 VSS VSS sg13_hv_nmos w=31.4u l=11.3u ng=2 $ w/l 2.8, 355 um2
xndc3 xn3 VCNS nd3 VSS sg13_hv_nmos w=5.55u l=1u $ w/l 5.6 leaves room for the wide-swing diode
xno3 no3 xn3 VSS VSS sg13_hv_nmos w=31.4u l=11.3u ng=2 $ matches xnd
xnoc3 IOUT VCNS no3 VSS sg13_hv_nmos w=5.55u l=1u $ matches xndc
xnz3 xn3 RL VSS VSS sg13_hv_nmos w=1u l=0.45u $ ties the idle diode node low

* Unit 4
xpb4 pb4 GB VDD VDD sg13_hv_pmos w=40u l=5u ng=3 $ 2/3 of an OTA3 load, 200 um2
xpbc4 IOUT VCPS pb4 VDD sg13_hv_pmos w=40u l=1u ng=3 $ short cascode
xpa4 pa4 GA VDD VDD sg13_hv_pmos w=40u l=5u ng=3 $ 2/3 of an OTA3 load, 200 um2
xpac4 xn4 VCPS pa4 VDD sg13_hv_pmos w=40u l=1u ng=3 $ short cascode
xnd4 nd4 xn4 VSS VSS sg13_hv_nmos w=31.4u l=11.3u ng=2 $ w/l 2.8, 355 um2
xndc4 xn4 VCNS nd4 VSS sg13_hv_nmos w=5.55u l=1u $ w/l 5.6 leaves room for the wide-swing diode
xno4 no4 xn4 VSS VSS sg13_hv_nmos w=31.4u l=11.3u ng=2 $ matches xnd
xnoc4 IOUT VCNS no4 VSS sg13_hv_nmos w=5.55u l=1u $ matches xndc
xnz4 xn4 RL VSS VSS sg13_hv_nmos w=1u l=0.45u $ ties the idle diode node low

* Unit 5
xpb5 pb5 GB VDD VDD sg13_hv_pmos w=40u l=5u ng=3 $ 2/3 of an OTA3 load, 200 um2
xpbc5 IOUT VCPS pb5 VDD sg13_hv_pmos w=40u l=1u ng=3 $ short cascode
xpa5 pa5 GA VDD VDD sg13_hv_pmos w=40u l=5u ng=3 $ 2/3 of an OTA3 load, 200 um2
xpac5 xn5 VCPS pa5 VDD sg13_hv_pmos w=40u l=1u ng=3 $ short cascode
xnd5 nd5 xn5 VSS VSS sg13_hv_nmos w=31.4u l=11.3u ng=2 $ w/l 2.8, 355 um2
xndc5 xn5 VCNS nd5 VSS sg13_hv_nmos w=5.55u l=1u $ w/l 5.6 leaves room for the wide-swing diode
xno5 no5 xn5 VSS VSS sg13_hv_nmos w=31.4u l=11.3u ng=2 $ matches xnd
xnoc5 IOUT VCNS no5 VSS sg13_hv_nmos w=5.55u l=1u $ matches xndc
xnz5 xn5 RL VSS VSS sg13_hv_nmos w=1u l=0.45u $ ties the idle diode node low

* Wire load estimates
cw_iout IOUT VSS 100f
cw_vcps VCPS VSS 50f
cw_vcns VCNS VSS 50f
.ends output_mirror
