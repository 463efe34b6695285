* sar_controller as routed, on sg13g2_stdcell with wire capacitance, written by scripts/controller_netlist.py
.subckt sar_controller_cells dvdd dvss clk rst_n start decision meta reset excite latch dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done decisions3 decisions2 decisions1 decisions0 mts
X_129_ _114_ cycle2 cycle3 dvdd dvss sg13g2_nor2_2
X_131_ _116_ net36 dvdd dvss sg13g2_inv_8
X_132_ _117_ _114_ _116_ dvdd dvss sg13g2_nand2_2
X_134_ _119_ stopped dvdd dvss sg13g2_inv_1
X_135_ _120_ _117_ busy _119_ dvdd dvss sg13g2_nand3_1
X_136_ _121_ net24 dvdd dvss sg13g2_inv_1
X_137_ _122_ _120_ _121_ dvdd dvss sg13g2_nor2b_2
X_140_ _125_ net33 dvdd dvss sg13g2_inv_1
X_141_ _126_ net27 dvdd dvss sg13g2_inv_2
X_142_ _127_ _114_ dvdd dvss sg13g2_inv_1
X_143_ _020_ _116_ _127_ dvdd dvss sg13g2_nor2_1
X_144_ _021_ _122_ _125_ net28 _020_ dvdd dvss sg13g2_nand4_1
X_145_ dac9 _010_ dvdd dvss sg13g2_inv_1
X_146_ _022_ cycle1 net33 dvdd dvss sg13g2_nand2_1
X_147_ _023_ net35 dvdd dvss sg13g2_inv_1
X_148_ _024_ net39 _023_ dvdd dvss sg13g2_nor2_1
X_149_ _025_ _024_ dvdd dvss sg13g2_inv_1
X_150_ _026_ _022_ _025_ dvdd dvss sg13g2_nor2_2
X_151_ _027_ _026_ net21 dvdd dvss sg13g2_nand2_2
X_152_ _028_ _027_ dvdd dvss sg13g2_inv_1
X_154_ _011_ net29 dac9 net18 dvdd dvss sg13g2_a21oi_1
X_155_ _029_ _023_ net39 dvdd dvss sg13g2_nand2_1
X_156_ _030_ net36 _125_ _029_ dvdd dvss sg13g2_nor3_1
X_157_ _031_ net20 net22 _030_ dvdd dvss sg13g2_nand3_1
X_158_ _032_ _031_ dac6 dvdd dvss sg13g2_nand2_1
X_159_ _033_ cycle1 net33 dvdd dvss sg13g2_nor2_1
X_160_ _034_ _033_ dvdd dvss sg13g2_inv_1
X_161_ _035_ _029_ _034_ dvdd dvss sg13g2_nor2_1
X_162_ _036_ net20 _035_ dvdd dvss sg13g2_nand2_1
X_163_ trial_next6 _032_ _036_ dvdd dvss sg13g2_nand2_1
X_164_ _037_ _116_ net33 _029_ dvdd dvss sg13g2_nor3_1
X_165_ _038_ net20 net22 _037_ dvdd dvss sg13g2_nand3_1
X_166_ _039_ _038_ dac5 dvdd dvss sg13g2_nand2_1
X_167_ _040_ net20 _030_ dvdd dvss sg13g2_nand2_1
X_168_ trial_next5 _039_ _040_ dvdd dvss sg13g2_nand2_1
X_169_ _041_ _022_ _029_ dvdd dvss sg13g2_nor2_1
X_170_ _042_ net20 net22 _041_ dvdd dvss sg13g2_nand3_1
X_171_ _043_ _042_ dac4 dvdd dvss sg13g2_nand2_1
X_172_ _044_ net20 net37 dvdd dvss sg13g2_nand2_1
X_173_ trial_next4 _043_ _044_ dvdd dvss sg13g2_nand2_1
X_174_ _045_ _034_ _025_ dvdd dvss sg13g2_nor2_1
X_175_ _046_ net19 net22 _045_ dvdd dvss sg13g2_nand3_1
X_176_ _047_ _046_ net42 dvdd dvss sg13g2_nand2_1
X_177_ _048_ net19 _041_ dvdd dvss sg13g2_nand2_1
X_178_ trial_next3 _047_ _048_ dvdd dvss sg13g2_nand2_1
X_179_ _049_ _024_ _116_ dvdd dvss sg13g2_nand2_1
X_180_ _050_ _125_ _049_ dvdd dvss sg13g2_nor2_1
X_181_ _051_ net19 net22 _050_ dvdd dvss sg13g2_nand3_1
X_182_ _052_ _051_ net44 dvdd dvss sg13g2_nand2_1
X_183_ _053_ net19 _045_ dvdd dvss sg13g2_nand2_1
X_184_ trial_next2 _052_ _053_ dvdd dvss sg13g2_nand2_1
X_185_ _054_ _116_ net33 _025_ dvdd dvss sg13g2_nor3_1
X_186_ _055_ net19 net22 _054_ dvdd dvss sg13g2_nand3_1
X_187_ _056_ _055_ dac1 dvdd dvss sg13g2_nand2_1
X_188_ _057_ net19 _050_ dvdd dvss sg13g2_nand2_1
X_189_ trial_next1 _056_ _057_ dvdd dvss sg13g2_nand2_1
X_190_ _058_ net19 net22 _026_ dvdd dvss sg13g2_nand3_1
X_191_ _059_ _058_ dac0 dvdd dvss sg13g2_nand2_1
X_192_ _060_ net19 _054_ dvdd dvss sg13g2_nand2_1
X_193_ trial_next0 _059_ _060_ dvdd dvss sg13g2_nand2_1
X_194_ _061_ code3 dvdd dvss sg13g2_inv_1
X_195_ _062_ code6 code4 code5 dvdd dvss sg13g2_nor3_1
X_196_ _063_ code0 dvdd dvss sg13g2_inv_1
X_197_ _064_ _063_ mts dvdd dvss sg13g2_nand2_1
X_198_ _065_ _064_ dvdd dvss sg13g2_inv_1
X_199_ _066_ code2 dvdd dvss sg13g2_inv_1
X_200_ _067_ code1 dvdd dvss sg13g2_inv_1
X_201_ _068_ _065_ _066_ _067_ dvdd dvss sg13g2_nand3_1
X_202_ decisions2 _061_ _062_ _068_ dvdd dvss sg13g2_a21oi_1
X_203_ _069_ valid dvdd dvss sg13g2_inv_1
X_204_ _070_ code9 _069_ dvdd dvss sg13g2_nor2_1
X_205_ _071_ code7 dvdd dvss sg13g2_inv_1
X_206_ _072_ code8 _071_ dvdd dvss sg13g2_nand2b_1
X_207_ _073_ _070_ _072_ _062_ dvdd dvss sg13g2_o21ai_1
X_208_ _074_ code4 dvdd dvss sg13g2_inv_1
X_209_ _075_ _073_ _074_ _061_ dvdd dvss sg13g2_nand3_1
X_210_ _076_ _075_ _066_ _067_ dvdd dvss sg13g2_nand3_1
X_211_ _077_ mts valid dvdd dvss sg13g2_nor2_1
X_212_ decisions1 _076_ _065_ _077_ dvdd dvss sg13g2_a21oi_1
X_213_ _078_ code9 dvdd dvss sg13g2_inv_1
X_214_ _079_ code8 _078_ _071_ dvdd dvss sg13g2_o21ai_1
X_215_ _080_ code6 _079_ _074_ dvdd dvss sg13g2_nand3b_1
X_216_ _081_ _074_ code5 code3 dvdd dvss sg13g2_a21oi_1
X_217_ _082_ _080_ _081_ code2 dvdd dvss sg13g2_a21o_1
X_218_ decisions0 _082_ _067_ _064_ dvdd dvss sg13g2_a21oi_1
X_219_ _001_ _059_ _060_ _028_ dvdd dvss sg13g2_a21oi_1
X_220_ _003_ _052_ _053_ _028_ dvdd dvss sg13g2_a21oi_1
X_221_ _005_ _043_ _044_ _028_ dvdd dvss sg13g2_a21oi_1
X_222_ _007_ _032_ _036_ _028_ dvdd dvss sg13g2_a21oi_1
X_223_ _083_ _022_ _127_ dvdd dvss sg13g2_nor2_1
X_224_ _084_ _122_ net28 _083_ dvdd dvss sg13g2_nand3_1
X_225_ _085_ _084_ dac8 dvdd dvss sg13g2_nand2_1
X_226_ _086_ _122_ _125_ _020_ dvdd dvss sg13g2_nand3_1
X_227_ trial_next8 _085_ net34 dvdd dvss sg13g2_nand2_1
X_228_ _009_ _085_ _086_ net18 dvdd dvss sg13g2_a21oi_1
X_229_ _087_ _122_ net28 _035_ dvdd dvss sg13g2_nand3_1
X_230_ _088_ _087_ dac7 dvdd dvss sg13g2_nand2_1
X_231_ _089_ _122_ _083_ dvdd dvss sg13g2_nand2_1
X_232_ trial_next7 _088_ net31 dvdd dvss sg13g2_nand2_1
X_233_ _090_ released excite_armed dvdd dvss sg13g2_nand2_1
X_234_ excite _090_ dvdd dvss sg13g2_inv_1
X_235_ _091_ strobe dvdd dvss sg13g2_inv_1
X_236_ latch count_gate_clk _091_ dvdd dvss sg13g2_nor2_1
X_237_ _092_ net21 dvdd dvss sg13g2_inv_1
X_238_ _093_ _114_ _116_ _092_ dvdd dvss sg13g2_a21oi_1
X_239_ _094_ _093_ net24 stopped dvdd dvss sg13g2_a21oi_1
X_240_ stopped_next net25 dvdd dvss sg13g2_inv_1
X_241_ _095_ start net21 dvdd dvss sg13g2_nor2_1
X_242_ state_gate_enable _095_ dvdd dvss sg13g2_inv_1
X_243_ count_enable _125_ net21 _095_ dvdd dvss sg13g2_a21oi_1
X_244_ _096_ _093_ dvdd dvss sg13g2_inv_1
X_245_ _097_ _026_ _096_ state_gate_enable dvdd dvss sg13g2_o21ai_1
X_246_ sequence_enable _121_ _120_ _097_ dvdd dvss sg13g2_o21ai_1
X_247_ search_enable _120_ _027_ dvdd dvss sg13g2_nand2_1
X_248_ trial_gates0_gate_enable _033_ _025_ dvdd dvss sg13g2_nor2_1
X_249_ trial_gates1_gate_enable _041_ _027_ _049_ dvdd dvss sg13g2_nand3b_1
X_250_ trial_gates2_gate_enable _029_ _033_ _027_ dvdd dvss sg13g2_o21ai_1
X_251_ _098_ cycle1 cycle2 dvdd dvss sg13g2_nand2_1
X_252_ _099_ _098_ _023_ dvdd dvss sg13g2_nand2_1
X_253_ _100_ _022_ dvdd dvss sg13g2_inv_1
X_254_ _101_ cycle2 _100_ dvdd dvss sg13g2_nor2_1
X_255_ trial_gates3_gate_enable _099_ _101_ _027_ dvdd dvss sg13g2_o21ai_1
X_256_ trial_gates4_gate_enable _020_ _027_ dvdd dvss sg13g2_nand2b_1
X_257_ trial_next9 net29 dac9 dvdd dvss sg13g2_and2_1
X_258_ _008_ _088_ net31 net18 dvdd dvss sg13g2_a21oi_1
X_259_ _006_ _039_ _040_ _028_ dvdd dvss sg13g2_a21oi_1
X_260_ _004_ _047_ _048_ _028_ dvdd dvss sg13g2_a21oi_1
X_261_ _002_ _056_ _057_ _028_ dvdd dvss sg13g2_a21oi_1
X_262_ _102_ _072_ _070_ dvdd dvss sg13g2_nor2b_1
X_263_ _103_ _102_ _068_ dvdd dvss sg13g2_nor2_1
X_264_ decisions3 _077_ _103_ decisions2 dvdd dvss sg13g2_nor3_1
X_265_ _000_ _095_ net18 dvdd dvss sg13g2_nor2_1
X_266_ done net45 _069_ dvdd dvss sg13g2_nor2_1
X_267_ reset released dvdd dvss sg13g2_inv_1
X_268_ _013_ net41 _092_ net25 dvdd dvss sg13g2_a21oi_1
X_269_ _104_ _101_ dvdd dvss sg13g2_inv_1
X_270_ _105_ _104_ cycle3 _092_ dvdd dvss sg13g2_a21oi_1
X_271_ _014_ _092_ released _105_ dvdd dvss sg13g2_a21o_1
X_272_ _106_ _114_ _033_ dvdd dvss sg13g2_nand2_1
X_273_ _107_ net25 _105_ _106_ dvdd dvss sg13g2_nand3_1
X_274_ _015_ net21 _091_ _107_ dvdd dvss sg13g2_o21ai_1
X_275_ _108_ cycle1 cycle2 cycle3 dvdd dvss sg13g2_nand3_1
X_276_ _109_ _099_ _108_ net21 dvdd dvss sg13g2_nand3_1
X_277_ _016_ _023_ state_gate_enable _109_ dvdd dvss sg13g2_o21ai_1
X_278_ _017_ _125_ _092_ count_enable dvdd dvss sg13g2_a21oi_1
X_279_ _110_ cycle2 dvdd dvss sg13g2_inv_1
X_280_ _111_ _116_ _110_ dvdd dvss sg13g2_nand2_1
X_281_ _112_ _111_ net21 _098_ dvdd dvss sg13g2_nand3_1
X_282_ _018_ _110_ state_gate_enable _112_ dvdd dvss sg13g2_o21ai_1
X_283_ _113_ cycle1 net21 dvdd dvss sg13g2_nor2_1
X_284_ _019_ state_gate_enable cycle1 _113_ dvdd dvss sg13g2_a21oi_1
X_285__24 net23 result_gates0_gate_clk dvdd dvss sg13g2_inv_1
Xbusy__DFF_PN0_ busy result_gates0_gate_clk _000_ net12 dvdd dvss sg13g2_dfrbpq_1
Xcode_high0__DFF_PN0_ code5 result_gates1_gate_gated_clk trial_next5 net8 dvdd dvss sg13g2_dfrbpq_1
Xcode_high1__DFF_PN0_ code6 result_gates1_gate_gated_clk trial_next6 net8 dvdd dvss sg13g2_dfrbpq_1
Xcode_high2__DFF_PN0_ code7 result_gates1_gate_gated_clk net32 net9 dvdd dvss sg13g2_dfrbpq_1
Xcode_high3__DFF_PN0_ code8 result_gates1_gate_gated_clk trial_next8 net9 dvdd dvss sg13g2_dfrbpq_1
Xcode_high4__DFF_PN0_ code9 result_gates1_gate_gated_clk trial_next9 net9 dvdd dvss sg13g2_dfrbpq_1
Xcode_low0__DFF_PN0_ code0 result_gates0_gate_gated_clk trial_next0 net10 dvdd dvss sg13g2_dfrbpq_1
Xcode_low1__DFF_PN0_ code1 result_gates0_gate_gated_clk net40 net10 dvdd dvss sg13g2_dfrbpq_1
Xcode_low2__DFF_PN0_ code2 result_gates0_gate_gated_clk trial_next2 net10 dvdd dvss sg13g2_dfrbpq_1
Xcode_low3__DFF_PN0_ code3 result_gates0_gate_gated_clk net43 net10 dvdd dvss sg13g2_dfrbpq_1
Xcode_low4__DFF_PN0_ code4 result_gates0_gate_gated_clk net38 net10 dvdd dvss sg13g2_dfrbpq_1
Xcount_gate_integrated count_clk count_gate_clk count_enable dvdd dvss sg13g2_lgcp_1
Xcycle_high0__DFFE_PN0P_ cycle1 count_clk _019_ net8 dvdd dvss sg13g2_dfrbpq_1
Xcycle_high1__DFFE_PN0P_ cycle2 count_clk _018_ net8 dvdd dvss sg13g2_dfrbpq_1
Xcycle_high2__DFFE_PN0P_ cycle3 count_clk _016_ net8 dvdd dvss sg13g2_dfrbpq_1
Xcycle_low__DFFE_PN0P_ cycle0 count_gate_clk _017_ net12 dvdd dvss sg13g2_dfrbpq_1
Xexcite_armed__DFF_NN0_ excite_armed net23 released net12 dvdd dvss sg13g2_dfrbpq_1
Xfanout10 net9 net11 dvdd dvss sg13g2_buf_1
Xfanout11 net10 net11 dvdd dvss sg13g2_buf_1
Xfanout12 net11 net46 dvdd dvss sg13g2_buf_1
Xfanout13 net12 rst_n dvdd dvss sg13g2_buf_1
Xfanout9 net8 net11 dvdd dvss sg13g2_buf_1
Xhold25 net24 net30 dvdd dvss sg13g2_dlygate4sd3_1
Xhold26 net25 _094_ dvdd dvss sg13g2_dlygate4sd3_1
Xhold27 net26 stopped_next dvdd dvss sg13g2_dlygate4sd3_1
Xhold28 net27 decision dvdd dvss sg13g2_dlygate4sd3_1
Xhold29 net28 _126_ dvdd dvss sg13g2_dlygate4sd3_1
Xhold30 net29 _021_ dvdd dvss sg13g2_dlygate4sd3_1
Xhold31 net30 meta dvdd dvss sg13g2_dlygate4sd3_1
Xhold32 net31 _089_ dvdd dvss sg13g2_dlygate4sd3_1
Xhold33 net32 trial_next7 dvdd dvss sg13g2_dlygate4sd3_1
Xhold34 net33 cycle0 dvdd dvss sg13g2_dlygate4sd3_1
Xhold35 net34 _086_ dvdd dvss sg13g2_dlygate4sd3_1
Xhold36 net35 cycle3 dvdd dvss sg13g2_dlygate4sd3_1
Xhold37 net36 cycle1 dvdd dvss sg13g2_dlygate4sd3_1
Xhold38 net37 _037_ dvdd dvss sg13g2_dlygate4sd3_1
Xhold39 net38 trial_next4 dvdd dvss sg13g2_dlygate4sd3_1
Xhold40 net39 cycle2 dvdd dvss sg13g2_dlygate4sd3_1
Xhold41 net40 trial_next1 dvdd dvss sg13g2_dlygate4sd3_1
Xhold42 net41 start dvdd dvss sg13g2_dlygate4sd3_1
Xhold43 net42 dac3 dvdd dvss sg13g2_dlygate4sd3_1
Xhold44 net43 trial_next3 dvdd dvss sg13g2_dlygate4sd3_1
Xhold45 net44 dac2 dvdd dvss sg13g2_dlygate4sd3_1
Xhold46 net45 busy dvdd dvss sg13g2_dlygate4sd3_1
Xhold47 net46 rst_n dvdd dvss sg13g2_dlygate4sd3_1
Xmts__DFF_PN0_ mts result_gates1_gate_gated_clk net26 net9 dvdd dvss sg13g2_dfrbpq_1
Xplace19 net18 _028_ dvdd dvss sg13g2_buf_1
Xplace20 net19 net20 dvdd dvss sg13g2_buf_1
Xplace21 net20 _122_ dvdd dvss sg13g2_buf_1
Xplace22 net21 busy dvdd dvss sg13g2_buf_1
Xplace23 net22 net28 dvdd dvss sg13g2_buf_1
Xreleased__DFFE_PN0P_ released result_gates0_gate_clk _014_ net12 dvdd dvss sg13g2_dfrbpq_1
Xresult_gates0_gate_integrated result_gates0_gate_gated_clk result_gates0_gate_clk net18 dvdd dvss sg13g2_lgcp_1
Xresult_gates1_gate_integrated result_gates1_gate_gated_clk result_gates0_gate_clk net18 dvdd dvss sg13g2_lgcp_1
Xsearch_gate_integrated search_clk count_gate_clk search_enable dvdd dvss sg13g2_lgcp_1
Xsequence_gate_integrated result_gates0_gate_clk count_gate_clk sequence_enable dvdd dvss sg13g2_lgcp_1
Xstate_gate_integrated count_gate_clk clk state_gate_enable dvdd dvss sg13g2_lgcp_1
Xstopped__DFFE_PN0P_ stopped result_gates0_gate_clk _013_ net12 dvdd dvss sg13g2_dfrbpq_1
Xstrobe__DFFE_PN0P_ strobe result_gates0_gate_clk _015_ net12 dvdd dvss sg13g2_dfrbpq_1
Xtrial_gates0_gate_integrated trial_gates0_gate_gated_clk search_clk trial_gates0_gate_enable dvdd dvss sg13g2_lgcp_1
Xtrial_gates1_gate_integrated trial_gates1_gate_gated_clk search_clk trial_gates1_gate_enable dvdd dvss sg13g2_lgcp_1
Xtrial_gates2_gate_integrated trial_gates2_gate_gated_clk search_clk trial_gates2_gate_enable dvdd dvss sg13g2_lgcp_1
Xtrial_gates3_gate_integrated trial_gates3_gate_gated_clk search_clk trial_gates3_gate_enable dvdd dvss sg13g2_lgcp_1
Xtrial_gates4_gate_integrated trial_gates4_gate_gated_clk search_clk trial_gates4_gate_enable dvdd dvss sg13g2_lgcp_1
Xtrial_pairs0_bits0__DFF_PN0_ dac0 trial_gates0_gate_gated_clk _001_ net12 dvdd dvss sg13g2_dfrbpq_1
Xtrial_pairs0_bits1__DFF_PN0_ dac1 trial_gates0_gate_gated_clk _002_ net12 dvdd dvss sg13g2_dfrbpq_1
Xtrial_pairs1_bits0__DFF_PN0_ dac2 trial_gates1_gate_gated_clk _003_ net10 dvdd dvss sg13g2_dfrbpq_1
Xtrial_pairs1_bits1__DFF_PN0_ dac3 trial_gates1_gate_gated_clk _004_ net10 dvdd dvss sg13g2_dfrbpq_1
Xtrial_pairs2_bits0__DFF_PN0_ dac4 trial_gates2_gate_gated_clk _005_ net10 dvdd dvss sg13g2_dfrbpq_1
Xtrial_pairs2_bits1__DFF_PN0_ dac5 trial_gates2_gate_gated_clk _006_ net11 dvdd dvss sg13g2_dfrbpq_1
Xtrial_pairs3_bits0__DFF_PN0_ dac6 trial_gates3_gate_gated_clk _007_ net9 dvdd dvss sg13g2_dfrbpq_1
Xtrial_pairs3_bits1__DFF_PN0_ dac7 trial_gates3_gate_gated_clk _008_ net8 dvdd dvss sg13g2_dfrbpq_1
Xtrial_pairs4_bits0__DFF_PN0_ dac8 trial_gates4_gate_gated_clk _009_ net8 dvdd dvss sg13g2_dfrbpq_1
Xtrial_pairs4_bits1__DFF_PN1_ _010_ trial_gates4_gate_gated_clk _011_ net8 dvdd dvss sg13g2_dfrbpq_1
Xvalid__DFF_PN0_ valid result_gates0_gate_gated_clk net net9 dvdd dvss sg13g2_dfrbpq_1
Xvalid__DFF_PN0__1 net dvdd dvss sg13g2_tiehi
C_000_ _000_ dvss 0.2401f
C_001_ _001_ dvss 2.035f
C_002_ _002_ dvss 3.04f
C_003_ _003_ dvss 2.066f
C_004_ _004_ dvss 2.355f
C_005_ _005_ dvss 0.466f
C_006_ _006_ dvss 1.084f
C_007_ _007_ dvss 0.9241f
C_008_ _008_ dvss 0.7922f
C_009_ _009_ dvss 1.208f
C_010_ _010_ dvss 0.399f
C_011_ _011_ dvss 1.473f
C_013_ _013_ dvss 0.2841f
C_014_ _014_ dvss 2.799f
C_015_ _015_ dvss 1.851f
C_016_ _016_ dvss 3.737f
C_017_ _017_ dvss 0.6737f
C_018_ _018_ dvss 2.334f
C_019_ _019_ dvss 1.154f
C_020_ _020_ dvss 3.056f
C_021_ _021_ dvss 0.7643f
C_022_ _022_ dvss 8.331f
C_023_ _023_ dvss 6.165f
C_024_ _024_ dvss 1.495f
C_025_ _025_ dvss 2.208f
C_026_ _026_ dvss 7.792f
C_027_ _027_ dvss 9.36f
C_028_ _028_ dvss 14.01f
C_029_ _029_ dvss 3.666f
C_030_ _030_ dvss 2.297f
C_031_ _031_ dvss 1.083f
C_032_ _032_ dvss 0.8341f
C_033_ _033_ dvss 10.33f
C_034_ _034_ dvss 1.419f
C_035_ _035_ dvss 5.66f
C_036_ _036_ dvss 1.453f
C_037_ _037_ dvss 3.136f
C_038_ _038_ dvss 1.469f
C_039_ _039_ dvss 2.277f
C_040_ _040_ dvss 1.128f
C_041_ _041_ dvss 5.622f
C_042_ _042_ dvss 1.62f
C_043_ _043_ dvss 1.079f
C_044_ _044_ dvss 1.578f
C_045_ _045_ dvss 3.054f
C_046_ _046_ dvss 3.37f
C_047_ _047_ dvss 2.585f
C_048_ _048_ dvss 2.246f
C_049_ _049_ dvss 1.555f
C_050_ _050_ dvss 2.188f
C_051_ _051_ dvss 2.947f
C_052_ _052_ dvss 2.027f
C_053_ _053_ dvss 1.28f
C_054_ _054_ dvss 1.736f
C_055_ _055_ dvss 0.5739f
C_056_ _056_ dvss 1.675f
C_057_ _057_ dvss 0.4475f
C_058_ _058_ dvss 1.542f
C_059_ _059_ dvss 1.334f
C_060_ _060_ dvss 0.5738f
C_061_ _061_ dvss 1.274f
C_062_ _062_ dvss 1.151f
C_063_ _063_ dvss 0.3693f
C_064_ _064_ dvss 0.8337f
C_065_ _065_ dvss 1.926f
C_066_ _066_ dvss 1.714f
C_067_ _067_ dvss 2.249f
C_068_ _068_ dvss 2.938f
C_069_ _069_ dvss 0.4728f
C_070_ _070_ dvss 1.533f
C_071_ _071_ dvss 0.6433f
C_072_ _072_ dvss 1.94f
C_073_ _073_ dvss 0.992f
C_074_ _074_ dvss 3.987f
C_075_ _075_ dvss 1.813f
C_076_ _076_ dvss 0.7005f
C_077_ _077_ dvss 3.139f
C_078_ _078_ dvss 0.2714f
C_079_ _079_ dvss 2.957f
C_080_ _080_ dvss 0.6409f
C_081_ _081_ dvss 0.362f
C_082_ _082_ dvss 2.042f
C_083_ _083_ dvss 2.837f
C_084_ _084_ dvss 2.715f
C_085_ _085_ dvss 2.149f
C_086_ _086_ dvss 1.578f
C_087_ _087_ dvss 2.206f
C_088_ _088_ dvss 1.714f
C_089_ _089_ dvss 0.3239f
C_090_ _090_ dvss 1.859f
C_091_ _091_ dvss 1.047f
C_092_ _092_ dvss 5.178f
C_093_ _093_ dvss 1.123f
C_094_ _094_ dvss 3.016f
C_095_ _095_ dvss 2.552f
C_096_ _096_ dvss 1.425f
C_097_ _097_ dvss 0.7936f
C_098_ _098_ dvss 3.067f
C_099_ _099_ dvss 4.713f
C_100_ _100_ dvss 2.966f
C_101_ _101_ dvss 4.462f
C_102_ _102_ dvss 1.453f
C_103_ _103_ dvss 1.723f
C_104_ _104_ dvss 1.815f
C_105_ _105_ dvss 6.226f
C_106_ _106_ dvss 2.191f
C_107_ _107_ dvss 2.599f
C_108_ _108_ dvss 1.159f
C_109_ _109_ dvss 1.026f
C_110_ _110_ dvss 0.9793f
C_111_ _111_ dvss 2.747f
C_112_ _112_ dvss 1.564f
C_113_ _113_ dvss 0.4123f
C_114_ _114_ dvss 4.524f
C_116_ _116_ dvss 10.65f
C_117_ _117_ dvss 0.4944f
C_119_ _119_ dvss 0.1741f
C_120_ _120_ dvss 3.517f
C_121_ _121_ dvss 0.9788f
C_122_ _122_ dvss 7.905f
C_125_ _125_ dvss 16.07f
C_126_ _126_ dvss 1.289f
C_127_ _127_ dvss 0.627f
Cbusy busy dvss 3.671f
Cclk clk dvss 9.458f
Ccode0 code0 dvss 3.611f
Ccode1 code1 dvss 4.699f
Ccode2 code2 dvss 7.724f
Ccode3 code3 dvss 7.195f
Ccode4 code4 dvss 5.59f
Ccode5 code5 dvss 4.762f
Ccode6 code6 dvss 5.406f
Ccode7 code7 dvss 3.89f
Ccode8 code8 dvss 4.921f
Ccode9 code9 dvss 4.95f
Ccount_clk count_clk dvss 2.217f
Ccount_enable count_enable dvss 3.951f
Ccount_gate_clk count_gate_clk dvss 9.646f
Ccycle0 cycle0 dvss 1.673f
Ccycle1 cycle1 dvss 7.845f
Ccycle2 cycle2 dvss 6.296f
Ccycle3 cycle3 dvss 3.39f
Cdac0 dac0 dvss 4.168f
Cdac1 dac1 dvss 3.952f
Cdac2 dac2 dvss 5.366f
Cdac3 dac3 dvss 5.34f
Cdac4 dac4 dvss 4.632f
Cdac5 dac5 dvss 5.674f
Cdac6 dac6 dvss 6.368f
Cdac7 dac7 dvss 4.555f
Cdac8 dac8 dvss 2.698f
Cdac9 dac9 dvss 3.151f
Cdecision decision dvss 3.62f
Cdecisions0 decisions0 dvss 2.725f
Cdecisions1 decisions1 dvss 2.567f
Cdecisions2 decisions2 dvss 3.475f
Cdecisions3 decisions3 dvss 2.512f
Cdone done dvss 1.819f
Cexcite excite dvss 1.949f
Cexcite_armed excite_armed dvss 0.1656f
Clatch latch dvss 4.878f
Cmeta meta dvss 2.341f
Cmts mts dvss 8.454f
Cnet net dvss 1.584f
Cnet10 net10 dvss 10.76f
Cnet11 net11 dvss 12.71f
Cnet12 net12 dvss 17.05f
Cnet18 net18 dvss 16.15f
Cnet19 net19 dvss 6.043f
Cnet20 net20 dvss 9.694f
Cnet21 net21 dvss 12.46f
Cnet22 net22 dvss 12.57f
Cnet23 net23 dvss 0.4103f
Cnet24 net24 dvss 8.299f
Cnet25 net25 dvss 7.758f
Cnet26 net26 dvss 0.286f
Cnet27 net27 dvss 5.539f
Cnet28 net28 dvss 5.587f
Cnet29 net29 dvss 1.646f
Cnet30 net30 dvss 2.428f
Cnet31 net31 dvss 1.8f
Cnet32 net32 dvss 0.9255f
Cnet33 net33 dvss 7.984f
Cnet34 net34 dvss 1.502f
Cnet35 net35 dvss 1.603f
Cnet36 net36 dvss 3.312f
Cnet37 net37 dvss 0.68f
Cnet38 net38 dvss 0.0946f
Cnet39 net39 dvss 1.359f
Cnet40 net40 dvss 0.74f
Cnet41 net41 dvss 3.421f
Cnet42 net42 dvss 1.119f
Cnet43 net43 dvss 0.3661f
Cnet44 net44 dvss 1.656f
Cnet45 net45 dvss 4.652f
Cnet46 net46 dvss 0.6597f
Cnet8 net8 dvss 17.81f
Cnet9 net9 dvss 6.809f
Creleased released dvss 4.171f
Creset reset dvss 2.288f
Cresult_gates0_gate_clk result_gates0_gate_clk dvss 14.67f
Cresult_gates0_gate_gated_clk result_gates0_gate_gated_clk dvss 9.318f
Cresult_gates1_gate_gated_clk result_gates1_gate_gated_clk dvss 5.995f
Crst_n rst_n dvss 1.989f
Csearch_clk search_clk dvss 18.21f
Csearch_enable search_enable dvss 3.327f
Csequence_enable sequence_enable dvss 1.731f
Cstart start dvss 4.88f
Cstate_gate_enable state_gate_enable dvss 10.64f
Cstopped stopped dvss 0.8412f
Cstopped_next stopped_next dvss 0.8913f
Cstrobe strobe dvss 0.3413f
Ctrial_gates0_gate_enable trial_gates0_gate_enable dvss 3.799f
Ctrial_gates0_gate_gated_clk trial_gates0_gate_gated_clk dvss 1.681f
Ctrial_gates1_gate_enable trial_gates1_gate_enable dvss 4.462f
Ctrial_gates1_gate_gated_clk trial_gates1_gate_gated_clk dvss 1.438f
Ctrial_gates2_gate_enable trial_gates2_gate_enable dvss 4.451f
Ctrial_gates2_gate_gated_clk trial_gates2_gate_gated_clk dvss 2.201f
Ctrial_gates3_gate_enable trial_gates3_gate_enable dvss 3.766f
Ctrial_gates3_gate_gated_clk trial_gates3_gate_gated_clk dvss 5.25f
Ctrial_gates4_gate_enable trial_gates4_gate_enable dvss 3.671f
Ctrial_gates4_gate_gated_clk trial_gates4_gate_gated_clk dvss 1.895f
Ctrial_next0 trial_next0 dvss 4.816f
Ctrial_next1 trial_next1 dvss 1.068f
Ctrial_next2 trial_next2 dvss 2.095f
Ctrial_next3 trial_next3 dvss 0.7012f
Ctrial_next4 trial_next4 dvss 0.5011f
Ctrial_next5 trial_next5 dvss 0.5761f
Ctrial_next6 trial_next6 dvss 0.6757f
Ctrial_next7 trial_next7 dvss 2.084f
Ctrial_next8 trial_next8 dvss 3.076f
Ctrial_next9 trial_next9 dvss 1.835f
Cvalid valid dvss 1.051f
.ends sar_controller_cells
