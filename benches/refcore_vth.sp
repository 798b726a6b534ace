refcore_vth: threshold of the reference core alone, held at vo1 = vo2 by a transconductor servo into the nominal rout of code 52

vsupply vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.1u {vdd})
xcore vdd 0 en vx vtop vo1 vo2 ich vbp ready refcore
vich ich_load 0 0.6
rich ich ich_load 10k

* servo in place of the ota, limited to 0.5 ua like a small tail current
bservo 0 vx i = 0.5u * tanh(200 * (v(vo1) - v(vo2)))
cservo vx 0 2p

* 225 units of routpair's resistor on each side, the fixed part and code 52
xr1_1 vo1 r1_1 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_2 r1_1 r1_2 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_3 r1_2 r1_3 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_4 r1_3 r1_4 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_5 r1_4 r1_5 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_6 r1_5 r1_6 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_7 r1_6 r1_7 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_8 r1_7 r1_8 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_9 r1_8 r1_9 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_10 r1_9 r1_10 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_11 r1_10 r1_11 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_12 r1_11 r1_12 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_13 r1_12 r1_13 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_14 r1_13 r1_14 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_15 r1_14 r1_15 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_16 r1_15 r1_16 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_17 r1_16 r1_17 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_18 r1_17 r1_18 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_19 r1_18 r1_19 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_20 r1_19 r1_20 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_21 r1_20 r1_21 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_22 r1_21 r1_22 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_23 r1_22 r1_23 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_24 r1_23 r1_24 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_25 r1_24 r1_25 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_26 r1_25 r1_26 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_27 r1_26 r1_27 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_28 r1_27 r1_28 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_29 r1_28 r1_29 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_30 r1_29 r1_30 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_31 r1_30 r1_31 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_32 r1_31 r1_32 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_33 r1_32 r1_33 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_34 r1_33 r1_34 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_35 r1_34 r1_35 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_36 r1_35 r1_36 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_37 r1_36 r1_37 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_38 r1_37 r1_38 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_39 r1_38 r1_39 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_40 r1_39 r1_40 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_41 r1_40 r1_41 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_42 r1_41 r1_42 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_43 r1_42 r1_43 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_44 r1_43 r1_44 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_45 r1_44 r1_45 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_46 r1_45 r1_46 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_47 r1_46 r1_47 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_48 r1_47 r1_48 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_49 r1_48 r1_49 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_50 r1_49 r1_50 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_51 r1_50 r1_51 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_52 r1_51 r1_52 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_53 r1_52 r1_53 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_54 r1_53 r1_54 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_55 r1_54 r1_55 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_56 r1_55 r1_56 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_57 r1_56 r1_57 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_58 r1_57 r1_58 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_59 r1_58 r1_59 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_60 r1_59 r1_60 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_61 r1_60 r1_61 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_62 r1_61 r1_62 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_63 r1_62 r1_63 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_64 r1_63 r1_64 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_65 r1_64 r1_65 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_66 r1_65 r1_66 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_67 r1_66 r1_67 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_68 r1_67 r1_68 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_69 r1_68 r1_69 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_70 r1_69 r1_70 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_71 r1_70 r1_71 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_72 r1_71 r1_72 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_73 r1_72 r1_73 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_74 r1_73 r1_74 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_75 r1_74 r1_75 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_76 r1_75 r1_76 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_77 r1_76 r1_77 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_78 r1_77 r1_78 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_79 r1_78 r1_79 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_80 r1_79 r1_80 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_81 r1_80 r1_81 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_82 r1_81 r1_82 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_83 r1_82 r1_83 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_84 r1_83 r1_84 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_85 r1_84 r1_85 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_86 r1_85 r1_86 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_87 r1_86 r1_87 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_88 r1_87 r1_88 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_89 r1_88 r1_89 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_90 r1_89 r1_90 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_91 r1_90 r1_91 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_92 r1_91 r1_92 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_93 r1_92 r1_93 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_94 r1_93 r1_94 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_95 r1_94 r1_95 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_96 r1_95 r1_96 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_97 r1_96 r1_97 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_98 r1_97 r1_98 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_99 r1_98 r1_99 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_100 r1_99 r1_100 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_101 r1_100 r1_101 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_102 r1_101 r1_102 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_103 r1_102 r1_103 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_104 r1_103 r1_104 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_105 r1_104 r1_105 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_106 r1_105 r1_106 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_107 r1_106 r1_107 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_108 r1_107 r1_108 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_109 r1_108 r1_109 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_110 r1_109 r1_110 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_111 r1_110 r1_111 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_112 r1_111 r1_112 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_113 r1_112 r1_113 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_114 r1_113 r1_114 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_115 r1_114 r1_115 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_116 r1_115 r1_116 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_117 r1_116 r1_117 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_118 r1_117 r1_118 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_119 r1_118 r1_119 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_120 r1_119 r1_120 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_121 r1_120 r1_121 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_122 r1_121 r1_122 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_123 r1_122 r1_123 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_124 r1_123 r1_124 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_125 r1_124 r1_125 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_126 r1_125 r1_126 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_127 r1_126 r1_127 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_128 r1_127 r1_128 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_129 r1_128 r1_129 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_130 r1_129 r1_130 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_131 r1_130 r1_131 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_132 r1_131 r1_132 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_133 r1_132 r1_133 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_134 r1_133 r1_134 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_135 r1_134 r1_135 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_136 r1_135 r1_136 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_137 r1_136 r1_137 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_138 r1_137 r1_138 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_139 r1_138 r1_139 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_140 r1_139 r1_140 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_141 r1_140 r1_141 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_142 r1_141 r1_142 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_143 r1_142 r1_143 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_144 r1_143 r1_144 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_145 r1_144 r1_145 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_146 r1_145 r1_146 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_147 r1_146 r1_147 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_148 r1_147 r1_148 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_149 r1_148 r1_149 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_150 r1_149 r1_150 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_151 r1_150 r1_151 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_152 r1_151 r1_152 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_153 r1_152 r1_153 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_154 r1_153 r1_154 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_155 r1_154 r1_155 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_156 r1_155 r1_156 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_157 r1_156 r1_157 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_158 r1_157 r1_158 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_159 r1_158 r1_159 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_160 r1_159 r1_160 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_161 r1_160 r1_161 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_162 r1_161 r1_162 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_163 r1_162 r1_163 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_164 r1_163 r1_164 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_165 r1_164 r1_165 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_166 r1_165 r1_166 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_167 r1_166 r1_167 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_168 r1_167 r1_168 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_169 r1_168 r1_169 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_170 r1_169 r1_170 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_171 r1_170 r1_171 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_172 r1_171 r1_172 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_173 r1_172 r1_173 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_174 r1_173 r1_174 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_175 r1_174 r1_175 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_176 r1_175 r1_176 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_177 r1_176 r1_177 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_178 r1_177 r1_178 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_179 r1_178 r1_179 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_180 r1_179 r1_180 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_181 r1_180 r1_181 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_182 r1_181 r1_182 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_183 r1_182 r1_183 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_184 r1_183 r1_184 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_185 r1_184 r1_185 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_186 r1_185 r1_186 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_187 r1_186 r1_187 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_188 r1_187 r1_188 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_189 r1_188 r1_189 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_190 r1_189 r1_190 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_191 r1_190 r1_191 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_192 r1_191 r1_192 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_193 r1_192 r1_193 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_194 r1_193 r1_194 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_195 r1_194 r1_195 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_196 r1_195 r1_196 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_197 r1_196 r1_197 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_198 r1_197 r1_198 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_199 r1_198 r1_199 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_200 r1_199 r1_200 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_201 r1_200 r1_201 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_202 r1_201 r1_202 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_203 r1_202 r1_203 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_204 r1_203 r1_204 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_205 r1_204 r1_205 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_206 r1_205 r1_206 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_207 r1_206 r1_207 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_208 r1_207 r1_208 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_209 r1_208 r1_209 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_210 r1_209 r1_210 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_211 r1_210 r1_211 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_212 r1_211 r1_212 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_213 r1_212 r1_213 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_214 r1_213 r1_214 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_215 r1_214 r1_215 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_216 r1_215 r1_216 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_217 r1_216 r1_217 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_218 r1_217 r1_218 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_219 r1_218 r1_219 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_220 r1_219 r1_220 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_221 r1_220 r1_221 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_222 r1_221 r1_222 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_223 r1_222 r1_223 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_224 r1_223 r1_224 0 sky130_fd_pr__res_high_po w=1 l=5
xr1_225 r1_224 0 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_1 vo2 r2_1 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_2 r2_1 r2_2 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_3 r2_2 r2_3 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_4 r2_3 r2_4 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_5 r2_4 r2_5 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_6 r2_5 r2_6 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_7 r2_6 r2_7 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_8 r2_7 r2_8 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_9 r2_8 r2_9 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_10 r2_9 r2_10 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_11 r2_10 r2_11 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_12 r2_11 r2_12 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_13 r2_12 r2_13 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_14 r2_13 r2_14 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_15 r2_14 r2_15 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_16 r2_15 r2_16 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_17 r2_16 r2_17 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_18 r2_17 r2_18 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_19 r2_18 r2_19 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_20 r2_19 r2_20 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_21 r2_20 r2_21 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_22 r2_21 r2_22 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_23 r2_22 r2_23 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_24 r2_23 r2_24 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_25 r2_24 r2_25 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_26 r2_25 r2_26 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_27 r2_26 r2_27 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_28 r2_27 r2_28 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_29 r2_28 r2_29 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_30 r2_29 r2_30 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_31 r2_30 r2_31 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_32 r2_31 r2_32 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_33 r2_32 r2_33 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_34 r2_33 r2_34 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_35 r2_34 r2_35 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_36 r2_35 r2_36 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_37 r2_36 r2_37 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_38 r2_37 r2_38 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_39 r2_38 r2_39 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_40 r2_39 r2_40 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_41 r2_40 r2_41 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_42 r2_41 r2_42 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_43 r2_42 r2_43 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_44 r2_43 r2_44 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_45 r2_44 r2_45 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_46 r2_45 r2_46 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_47 r2_46 r2_47 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_48 r2_47 r2_48 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_49 r2_48 r2_49 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_50 r2_49 r2_50 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_51 r2_50 r2_51 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_52 r2_51 r2_52 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_53 r2_52 r2_53 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_54 r2_53 r2_54 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_55 r2_54 r2_55 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_56 r2_55 r2_56 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_57 r2_56 r2_57 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_58 r2_57 r2_58 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_59 r2_58 r2_59 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_60 r2_59 r2_60 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_61 r2_60 r2_61 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_62 r2_61 r2_62 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_63 r2_62 r2_63 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_64 r2_63 r2_64 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_65 r2_64 r2_65 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_66 r2_65 r2_66 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_67 r2_66 r2_67 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_68 r2_67 r2_68 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_69 r2_68 r2_69 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_70 r2_69 r2_70 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_71 r2_70 r2_71 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_72 r2_71 r2_72 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_73 r2_72 r2_73 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_74 r2_73 r2_74 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_75 r2_74 r2_75 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_76 r2_75 r2_76 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_77 r2_76 r2_77 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_78 r2_77 r2_78 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_79 r2_78 r2_79 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_80 r2_79 r2_80 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_81 r2_80 r2_81 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_82 r2_81 r2_82 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_83 r2_82 r2_83 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_84 r2_83 r2_84 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_85 r2_84 r2_85 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_86 r2_85 r2_86 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_87 r2_86 r2_87 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_88 r2_87 r2_88 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_89 r2_88 r2_89 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_90 r2_89 r2_90 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_91 r2_90 r2_91 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_92 r2_91 r2_92 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_93 r2_92 r2_93 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_94 r2_93 r2_94 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_95 r2_94 r2_95 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_96 r2_95 r2_96 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_97 r2_96 r2_97 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_98 r2_97 r2_98 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_99 r2_98 r2_99 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_100 r2_99 r2_100 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_101 r2_100 r2_101 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_102 r2_101 r2_102 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_103 r2_102 r2_103 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_104 r2_103 r2_104 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_105 r2_104 r2_105 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_106 r2_105 r2_106 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_107 r2_106 r2_107 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_108 r2_107 r2_108 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_109 r2_108 r2_109 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_110 r2_109 r2_110 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_111 r2_110 r2_111 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_112 r2_111 r2_112 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_113 r2_112 r2_113 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_114 r2_113 r2_114 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_115 r2_114 r2_115 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_116 r2_115 r2_116 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_117 r2_116 r2_117 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_118 r2_117 r2_118 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_119 r2_118 r2_119 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_120 r2_119 r2_120 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_121 r2_120 r2_121 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_122 r2_121 r2_122 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_123 r2_122 r2_123 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_124 r2_123 r2_124 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_125 r2_124 r2_125 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_126 r2_125 r2_126 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_127 r2_126 r2_127 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_128 r2_127 r2_128 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_129 r2_128 r2_129 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_130 r2_129 r2_130 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_131 r2_130 r2_131 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_132 r2_131 r2_132 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_133 r2_132 r2_133 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_134 r2_133 r2_134 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_135 r2_134 r2_135 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_136 r2_135 r2_136 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_137 r2_136 r2_137 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_138 r2_137 r2_138 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_139 r2_138 r2_139 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_140 r2_139 r2_140 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_141 r2_140 r2_141 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_142 r2_141 r2_142 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_143 r2_142 r2_143 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_144 r2_143 r2_144 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_145 r2_144 r2_145 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_146 r2_145 r2_146 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_147 r2_146 r2_147 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_148 r2_147 r2_148 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_149 r2_148 r2_149 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_150 r2_149 r2_150 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_151 r2_150 r2_151 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_152 r2_151 r2_152 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_153 r2_152 r2_153 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_154 r2_153 r2_154 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_155 r2_154 r2_155 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_156 r2_155 r2_156 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_157 r2_156 r2_157 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_158 r2_157 r2_158 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_159 r2_158 r2_159 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_160 r2_159 r2_160 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_161 r2_160 r2_161 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_162 r2_161 r2_162 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_163 r2_162 r2_163 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_164 r2_163 r2_164 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_165 r2_164 r2_165 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_166 r2_165 r2_166 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_167 r2_166 r2_167 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_168 r2_167 r2_168 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_169 r2_168 r2_169 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_170 r2_169 r2_170 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_171 r2_170 r2_171 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_172 r2_171 r2_172 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_173 r2_172 r2_173 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_174 r2_173 r2_174 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_175 r2_174 r2_175 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_176 r2_175 r2_176 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_177 r2_176 r2_177 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_178 r2_177 r2_178 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_179 r2_178 r2_179 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_180 r2_179 r2_180 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_181 r2_180 r2_181 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_182 r2_181 r2_182 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_183 r2_182 r2_183 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_184 r2_183 r2_184 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_185 r2_184 r2_185 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_186 r2_185 r2_186 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_187 r2_186 r2_187 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_188 r2_187 r2_188 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_189 r2_188 r2_189 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_190 r2_189 r2_190 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_191 r2_190 r2_191 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_192 r2_191 r2_192 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_193 r2_192 r2_193 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_194 r2_193 r2_194 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_195 r2_194 r2_195 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_196 r2_195 r2_196 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_197 r2_196 r2_197 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_198 r2_197 r2_198 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_199 r2_198 r2_199 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_200 r2_199 r2_200 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_201 r2_200 r2_201 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_202 r2_201 r2_202 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_203 r2_202 r2_203 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_204 r2_203 r2_204 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_205 r2_204 r2_205 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_206 r2_205 r2_206 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_207 r2_206 r2_207 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_208 r2_207 r2_208 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_209 r2_208 r2_209 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_210 r2_209 r2_210 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_211 r2_210 r2_211 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_212 r2_211 r2_212 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_213 r2_212 r2_213 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_214 r2_213 r2_214 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_215 r2_214 r2_215 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_216 r2_215 r2_216 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_217 r2_216 r2_217 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_218 r2_217 r2_218 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_219 r2_218 r2_219 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_220 r2_219 r2_220 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_221 r2_220 r2_221 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_222 r2_221 r2_222 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_223 r2_222 r2_223 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_224 r2_223 r2_224 0 sky130_fd_pr__res_high_po w=1 l=5
xr2_225 r2_224 0 0 sky130_fd_pr__res_high_po w=1 l=5

.control
save vo1 vo2 vx vtop ready ich vich#branch
tran 50n 150u 0 500n
meas tran vth_v find v(vo1) at=150u
meas tran vo2_v find v(vo2) at=150u
meas tran ready_v find v(ready) at=150u
meas tran ich_a find i(vich) at=150u
let ich_ua = 1e6 * ich_a
let loop_error_mv = 1e3 * (vth_v - vo2_v)
print vth_v ich_ua loop_error_mv ready_v
.endc
.end
