.subckt vbe_gen vdd vss vb1 vb2 vbd ve vcm iloop pd

* q1, 32 units at 0.5 uA each
* 16 uA a leg keeps each diode node near 1.6 kohm, because its resistance in series with ct slows phi2 settling.
XQ1_1 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_2 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_3 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_4 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_5 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_6 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_7 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_8 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_9 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_10 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_11 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_12 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_13 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_14 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_15 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_16 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_17 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_18 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_19 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_20 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_21 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_22 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_23 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_24 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_25 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_26 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_27 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_28 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_29 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_30 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_31 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_32 vss ve vb1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* q2, 256 units, 8 times the area of q1
XQ2_1 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_9 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_10 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_11 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_12 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_13 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_14 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_15 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_16 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_17 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_18 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_19 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_20 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_21 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_22 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_23 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_24 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_25 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_26 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_27 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_28 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_29 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_30 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_31 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_32 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_33 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_34 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_35 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_36 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_37 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_38 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_39 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_40 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_41 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_42 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_43 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_44 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_45 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_46 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_47 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_48 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_49 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_50 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_51 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_52 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_53 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_54 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_55 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_56 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_57 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_58 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_59 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_60 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_61 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_62 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_63 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_64 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_65 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_66 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_67 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_68 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_69 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_70 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_71 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_72 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_73 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_74 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_75 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_76 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_77 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_78 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_79 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_80 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_81 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_82 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_83 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_84 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_85 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_86 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_87 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_88 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_89 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_90 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_91 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_92 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_93 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_94 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_95 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_96 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_97 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_98 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_99 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_100 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_101 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_102 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_103 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_104 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_105 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_106 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_107 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_108 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_109 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_110 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_111 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_112 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_113 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_114 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_115 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_116 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_117 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_118 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_119 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_120 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_121 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_122 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_123 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_124 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_125 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_126 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_127 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_128 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_129 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_130 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_131 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_132 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_133 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_134 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_135 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_136 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_137 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_138 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_139 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_140 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_141 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_142 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_143 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_144 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_145 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_146 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_147 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_148 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_149 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_150 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_151 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_152 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_153 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_154 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_155 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_156 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_157 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_158 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_159 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_160 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_161 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_162 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_163 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_164 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_165 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_166 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_167 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_168 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_169 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_170 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_171 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_172 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_173 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_174 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_175 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_176 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_177 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_178 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_179 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_180 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_181 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_182 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_183 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_184 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_185 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_186 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_187 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_188 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_189 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_190 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_191 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_192 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_193 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_194 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_195 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_196 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_197 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_198 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_199 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_200 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_201 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_202 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_203 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_204 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_205 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_206 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_207 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_208 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_209 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_210 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_211 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_212 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_213 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_214 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_215 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_216 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_217 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_218 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_219 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_220 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_221 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_222 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_223 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_224 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_225 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_226 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_227 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_228 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_229 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_230 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_231 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_232 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_233 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_234 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_235 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_236 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_237 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_238 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_239 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_240 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_241 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_242 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_243 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_244 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_245 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_246 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_247 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_248 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_249 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_250 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_251 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_252 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_253 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_254 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_255 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_256 vss ve vb2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2's emitter junction is 224 units larger than Q1's, about 3.2 pF at every corner (3.03 to 3.35 pF).
* The same capacitance across Q1's junction gives vb1 and vb2 equal impedance, so a common kick
* leaves vb1 - vb2 alone. To ve, not to vss, because the junction's other side is the base.
XCeq1 vb1 ve sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1 $ 1.6 pf
XCeq2 vb1 ve sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1 $ 1.6 pf

* dummy leg, 5 units so that it matches the density of q1 once the divider takes its share
XQD_1 vss ve vbd sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_2 vss ve vbd sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_3 vss ve vbd sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_4 vss ve vbd sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_5 vss ve vbd sky130_fd_pr__pnp_05v5_W3p40L3p40

* divider to the loop input
XRT vbd mid vss sky130_fd_pr__res_high_po w=0.35 l=536 $ 500k
XRB mid ve vss sky130_fd_pr__res_high_po w=0.35 l=536 $ 500k
XCT mid vbd sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 100 fF, keeps the mid pole out of the loop
XCB mid ve sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 100 fF, keeps the mid pole out of the loop

* The bridge caps are kept near 100 fF on purpose. At 0.5 pF their mismatch against the
* load on mid left a 250 ns tail in ve after every kick.

* amplifier bias from iloop
XMTD1 iloop iloop vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMTD2 iloop iloop vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMTD3 iloop iloop vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMTD4 iloop iloop vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMT1 tail iloop vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMT2 tail iloop vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMT3 tail iloop vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMT4 tail iloop vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* input pair
XM1 pa vcm tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ weak inversion for gm
XM2 pb mid tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ weak inversion for gm

* pair loads and their copies into x, one unit size for ratio accuracy
XMPA1 pa pa vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ short, pole well above the loop
XMPA2 pa pa vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ short, pole well above the loop
XMPB1 pb pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ short, pole well above the loop
XMPB2 pb pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ short, pole well above the loop
XMPX1 x pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1.5 times the mid side
XMPX2 x pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1.5 times the mid side
XMPX3 x pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1.5 times the mid side
XMPY1 ne pa vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPY2 ne pa vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNE1 ne ne vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNE2 ne ne vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNY1 x ne vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNY2 x ne vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* x carries only the difference of the two halves, about a third of the pair current,
* which is what gives the sink its gain. The unit counts set that balance, so change
* them together.

* sink on ve, 15 to 1 from x
XMND x x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS1 ve x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS2 ve x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS3 ve x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS4 ve x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS5 ve x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS6 ve x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS7 ve x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS8 ve x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS9 ve x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS10 ve x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS11 ve x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS12 ve x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS13 ve x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS14 ve x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS15 ve x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ve decoupling, 3 pF
XCE1 ve vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCE2 ve vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCE3 ve vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCE4 ve vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCE5 ve vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCE6 ve vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCE7 ve vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCE8 ve vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCE9 ve vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCE10 ve vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCE11 ve vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCE12 ve vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCE13 ve vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCE14 ve vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCE15 ve vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* power-down clamps
XMPD_VE ve pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 70 pA off at ff and 125 C against the 8 uA pull-up
XMPD_VBD vbd pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 70 pA off at ff and 125 C against the 3 uA dummy leg

Cw_ctb vbd vss 5f $ mim bottom plate
Cw_cbb ve vss 5f $ mim bottom plate
Cw_ceqb ve vss 55f $ bottom plates of ceq, 3.3 ff a 200 ff unit
Cw_ve ve vss 100f $ wire estimate
Cw_vb1 vb1 vss 50f $ wire estimate
Cw_vb2 vb2 vss 100f $ wire estimate
Cw_vbd vbd vss 20f $ wire estimate
Cw_mid mid vss 10f $ wire estimate
Cw_x x vss 10f $ wire estimate
Cw_pb pb vss 5f $ wire estimate
Cw_ne ne vss 5f $ wire estimate
* Filtered supply for the loop amplifier. Its pmos loads otherwise pass supply ripple of 10 to 30 MHz,
* above the loop's crossover, onto the sink gate and so onto ve.
XRF vdd vdda vss sky130_fd_pr__res_high_po w=1 l=60 $ 20 kohm, 0.1 V at 5 uA
XCF1 vdda vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 5 pf with XCF2, corner at 1.6 MHz
XCF2 vdda vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
.ends
