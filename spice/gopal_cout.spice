.subckt gopal_cout vout vss

* written by spice/gopal_cout.py: 110 units of 30 um, the kit's largest, for 200 pF
* at 2 fF/um2; top plate (capm) on vout, met3 plate on vss
xunit_1 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_2 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_3 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_4 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_5 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_6 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_7 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_8 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_9 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_10 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_11 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_12 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_13 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_14 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_15 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_16 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_17 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_18 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_19 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_20 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_21 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_22 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_23 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_24 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_25 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_26 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_27 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_28 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_29 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_30 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_31 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_32 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_33 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_34 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_35 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_36 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_37 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_38 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_39 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_40 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_41 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_42 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_43 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_44 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_45 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_46 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_47 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_48 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_49 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_50 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_51 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_52 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_53 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_54 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_55 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_56 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_57 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_58 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_59 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_60 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_61 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_62 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_63 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_64 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_65 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_66 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_67 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_68 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_69 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_70 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_71 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_72 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_73 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_74 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_75 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_76 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_77 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_78 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_79 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_80 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_81 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_82 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_83 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_84 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_85 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_86 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_87 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_88 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_89 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_90 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_91 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_92 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_93 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_94 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_95 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_96 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_97 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_98 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_99 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_100 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_101 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_102 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_103 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_104 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_105 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_106 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_107 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_108 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_109 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_110 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends gopal_cout
