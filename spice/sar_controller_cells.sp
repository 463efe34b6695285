* sar_controller as routed, on sg13g2_stdcell with wire capacitance, written by scripts/controller_netlist.py
.subckt sar_controller_cells dvdd dvss clk rst_n start decision meta reset excite latch dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done decisions3 decisions2 decisions1 decisions0 mts
X_137_ _121_ net45 dvdd dvss sg13g2_inv_1
X_138_ _122_ net47 dvdd dvss sg13g2_inv_1
X_140_ _124_ stopped busy dvdd dvss sg13g2_nor2b_2
X_141_ _125_ net38 _121_ _122_ _124_ dvdd dvss sg13g2_nand4_1
X_143_ _127_ net58 _125_ dvdd dvss sg13g2_nor2_1
X_146_ _130_ net36 net57 dvdd dvss sg13g2_nor2_1
X_147_ _131_ net39 net59 net34 dvdd dvss sg13g2_nand3_1
X_148_ _132_ net36 _131_ dvdd dvss sg13g2_nor2_1
X_149_ dac9 _010_ dvdd dvss sg13g2_inv_1
X_150_ _133_ net57 _132_ dac9 dvdd dvss sg13g2_a21oi_1
X_151_ _011_ _127_ _130_ _133_ dvdd dvss sg13g2_a21o_1
X_153_ _021_ net37 _121_ _124_ _130_ dvdd dvss sg13g2_nand4_1
X_154_ _022_ net47 _021_ dac8 dvdd dvss sg13g2_o21ai_1
X_155_ trial_next8 cycle0 _021_ net48 dvdd dvss sg13g2_o21ai_1
X_156_ _023_ net39 cycle1 dvdd dvss sg13g2_nor2_1
X_157_ _024_ _121_ _122_ _124_ net60 dvdd dvss sg13g2_nand4_1
X_158_ _025_ net35 _024_ dac7 dvdd dvss sg13g2_o21ai_1
X_159_ _026_ stopped net34 dvdd dvss sg13g2_nand2b_1
X_160_ _027_ net39 net38 dvdd dvss sg13g2_nand2_1
X_161_ _028_ net57 net45 _026_ _027_ dvdd dvss sg13g2_nor4_1
X_162_ _029_ net36 dvdd dvss sg13g2_inv_1
X_163_ _030_ dac7 _028_ _029_ dvdd dvss sg13g2_o21ai_1
X_164_ trial_next7 _025_ _030_ dvdd dvss sg13g2_nand2_1
X_165_ _031_ net35 net56 dvdd dvss sg13g2_nor2b_1
X_166_ _032_ net38 net45 dvdd dvss sg13g2_nor2_1
X_167_ _033_ _124_ _031_ _032_ dvdd dvss sg13g2_nand3_1
X_168_ _034_ net39 dvdd dvss sg13g2_inv_1
X_169_ _035_ _033_ _034_ dvdd dvss sg13g2_nand2b_1
X_170_ _036_ net47 _033_ dac6 dvdd dvss sg13g2_o21ai_1
X_171_ trial_next6 _035_ net51 dvdd dvss sg13g2_nand2_1
X_172_ _037_ net35 net56 dvdd dvss sg13g2_nand2b_1
X_173_ _038_ _125_ _037_ dac5 dvdd dvss sg13g2_o21ai_1
X_174_ _039_ dac5 dvdd dvss sg13g2_inv_1
X_175_ _040_ _039_ _033_ _034_ dvdd dvss sg13g2_a21o_1
X_176_ trial_next5 _038_ _040_ dvdd dvss sg13g2_nand2_1
X_177_ _041_ net38 net34 dvdd dvss sg13g2_nand2_1
X_178_ _042_ net39 net45 stopped _041_ dvdd dvss sg13g2_nor4_1
X_179_ _043_ _042_ _031_ dvdd dvss sg13g2_nand2_1
X_180_ _044_ _125_ _037_ dac4 dvdd dvss sg13g2_o21ai_1
X_181_ trial_next4 _043_ _044_ dvdd dvss sg13g2_nand2_1
X_182_ _045_ dac3 _028_ dvdd dvss sg13g2_nor2_1
X_183_ _046_ net57 dvdd dvss sg13g2_inv_1
X_184_ _047_ _046_ _024_ dac3 dvdd dvss sg13g2_o21ai_1
X_185_ trial_next3 _029_ _045_ _047_ dvdd dvss sg13g2_o21ai_1
X_186_ _048_ net56 net35 dvdd dvss sg13g2_nor2b_2
X_187_ _049_ _124_ _032_ _048_ dvdd dvss sg13g2_nand3_1
X_188_ _050_ _049_ _034_ dvdd dvss sg13g2_nand2b_1
X_189_ _051_ net47 _049_ dac2 dvdd dvss sg13g2_o21ai_1
X_190_ trial_next2 _050_ _051_ dvdd dvss sg13g2_nand2_1
X_191_ _052_ dac1 dvdd dvss sg13g2_inv_1
X_192_ _053_ net56 net35 dvdd dvss sg13g2_nand2b_1
X_193_ _054_ _125_ _053_ dac1 dvdd dvss sg13g2_o21ai_1
X_194_ trial_next1 _052_ net54 _054_ _034_ dvdd dvss sg13g2_a22oi_1
X_195_ _055_ _042_ dvdd dvss sg13g2_inv_1
X_196_ _056_ _125_ _053_ dac0 dvdd dvss sg13g2_o21ai_1
X_197_ trial_next0 _055_ _053_ _056_ dvdd dvss sg13g2_o21ai_1
X_198_ _057_ code0 mts dvdd dvss sg13g2_nand2b_1
X_199_ _058_ code6 code4 code5 code3 dvdd dvss sg13g2_nor4_1
X_200_ decisions2 code2 code1 _057_ _058_ dvdd dvss sg13g2_nor4_1
X_201_ _059_ valid dvdd dvss sg13g2_inv_1
X_202_ _060_ code9 dvdd dvss sg13g2_inv_1
X_203_ _061_ code6 code5 code2 code1 dvdd dvss sg13g2_nor4_1
X_204_ _062_ mts dvdd dvss sg13g2_inv_1
X_205_ _063_ _060_ _061_ _062_ dvdd dvss sg13g2_a21oi_1
X_206_ _064_ code2 code1 dvdd dvss sg13g2_nor2_1
X_207_ _065_ code4 code3 dvdd dvss sg13g2_or2_1
X_208_ _066_ _064_ _065_ code0 dvdd dvss sg13g2_a21oi_1
X_209_ _067_ code8 code7 _061_ dvdd dvss sg13g2_o21ai_1
X_210_ _068_ _066_ _067_ _062_ dvdd dvss sg13g2_a21o_1
X_211_ decisions1 _059_ _063_ _068_ dvdd dvss sg13g2_o21ai_1
X_212_ _069_ code1 dvdd dvss sg13g2_inv_1
X_213_ _070_ _060_ code8 dvdd dvss sg13g2_nor2_1
X_214_ _071_ code6 code4 dvdd dvss sg13g2_nor2_1
X_215_ _072_ code7 _070_ _071_ dvdd dvss sg13g2_o21ai_1
X_216_ _073_ code4 code5 dvdd dvss sg13g2_nor2b_1
X_217_ _074_ code3 code1 _073_ dvdd dvss sg13g2_nor3_1
X_218_ decisions0 code2 _069_ _072_ _074_ _057_ dvdd dvss sg13g2_a221oi_1
X_219_ _075_ _131_ _048_ dvdd dvss sg13g2_nand2b_1
X_220_ finishing _075_ dvdd dvss sg13g2_inv_2
X_221_ _076_ _042_ _048_ _075_ dac0 dvdd dvss sg13g2_a22oi_1
X_222_ _001_ _076_ dvdd dvss sg13g2_inv_1
X_223_ _003_ net55 _051_ finishing dvdd dvss sg13g2_a21oi_1
X_224_ _005_ _043_ _044_ finishing dvdd dvss sg13g2_a21oi_1
X_225_ _007_ _035_ net51 finishing dvdd dvss sg13g2_a21oi_1
X_226_ _077_ dac8 _125_ _042_ _029_ dvdd dvss sg13g2_a22oi_1
X_227_ _078_ net57 _131_ net36 dvdd dvss sg13g2_a21oi_1
X_228_ _079_ _078_ dac8 dvdd dvss sg13g2_nand2b_1
X_229_ _009_ net57 _077_ _079_ dvdd dvss sg13g2_o21ai_1
X_231_ done busy _059_ dvdd dvss sg13g2_nor2_1
X_232_ excite released excite_armed dvdd dvss sg13g2_and2_1
X_233_ latch search_gate_clk strobe dvdd dvss sg13g2_nor2b_1
X_234_ _081_ net37 cycle2 cycle3 dvdd dvss sg13g2_nor3_1
X_235_ _082_ _081_ busy dvdd dvss sg13g2_nor2b_1
X_236_ stopped_next net45 _082_ stopped dvdd dvss sg13g2_a21o_1
X_237_ _083_ busy start dvdd dvss sg13g2_nor2_1
X_238_ state_gate_enable _083_ dvdd dvss sg13g2_inv_1
X_239_ _084_ _121_ stopped _082_ dvdd dvss sg13g2_o21ai_1
X_240_ sequence_enable state_gate_enable _084_ finishing dvdd dvss sg13g2_a21o_1
X_241_ _085_ _034_ _053_ stopped dvdd dvss sg13g2_o21ai_1
X_242_ _086_ stopped _130_ dvdd dvss sg13g2_nor2_1
X_243_ _087_ net38 _085_ _086_ dvdd dvss sg13g2_a21oi_1
X_244_ search_enable _087_ net34 dvdd dvss sg13g2_nor2b_1
X_245_ trial_gates0_gate_enable net60 _053_ dvdd dvss sg13g2_nor2_1
X_246_ _088_ net59 _031_ _048_ net34 dvdd dvss sg13g2_a22oi_1
X_247_ _089_ net59 _048_ dvdd dvss sg13g2_nand2b_1
X_248_ trial_gates1_gate_enable _034_ _088_ _089_ dvdd dvss sg13g2_o21ai_1
X_249_ _090_ _041_ _053_ _037_ dvdd dvss sg13g2_o21ai_1
X_250_ _091_ net38 _031_ _090_ net39 dvdd dvss sg13g2_a22oi_1
X_251_ trial_gates2_gate_enable _091_ dvdd dvss sg13g2_inv_1
X_252_ _092_ net34 net35 dvdd dvss sg13g2_nand2b_1
X_253_ _093_ net39 net38 _029_ _092_ dvdd dvss sg13g2_nand4_1
X_254_ trial_gates3_gate_enable net38 _037_ _093_ dvdd dvss sg13g2_o21ai_1
X_255_ _094_ _046_ _131_ dvdd dvss sg13g2_or2_1
X_256_ _095_ net37 _046_ dvdd dvss sg13g2_nand2_1
X_257_ trial_gates4_gate_enable _094_ _095_ net36 dvdd dvss sg13g2_a21oi_1
X_258_ trial_next9 _127_ _130_ net61 dvdd dvss sg13g2_a21oi_1
X_259_ _096_ dac7 _075_ _028_ dvdd dvss sg13g2_a21oi_1
X_260_ _008_ net56 _025_ _096_ dvdd dvss sg13g2_a21oi_1
X_261_ _006_ _038_ _040_ finishing dvdd dvss sg13g2_a21oi_1
X_262_ _097_ dac3 _131_ _024_ dvdd dvss sg13g2_nand3_1
X_263_ _098_ _046_ dac3 net36 dvdd dvss sg13g2_a21oi_1
X_264_ _004_ _097_ _098_ _045_ dvdd dvss sg13g2_a21oi_1
X_265_ _099_ _034_ _049_ dvdd dvss sg13g2_or2_1
X_266_ _100_ _125_ _131_ dvdd dvss sg13g2_nand2_1
X_267_ _002_ _052_ _099_ _100_ _048_ dvdd dvss sg13g2_a22oi_1
X_268_ _101_ code0 _064_ dvdd dvss sg13g2_nand2b_1
X_269_ _102_ code9 code8 code7 dvdd dvss sg13g2_nor3_1
X_270_ _103_ _058_ _102_ dvdd dvss sg13g2_nand2_1
X_271_ _104_ mts _103_ _059_ dvdd dvss sg13g2_a21oi_1
X_272_ decisions3 mts _101_ _104_ dvdd dvss sg13g2_a21o_1
X_273_ _000_ finishing _083_ dvdd dvss sg13g2_nor2_1
X_274_ reset released dvdd dvss sg13g2_inv_1
X_275_ _105_ _029_ _027_ _046_ dvdd dvss sg13g2_a21o_1
X_276_ _106_ net33 _105_ dvdd dvss sg13g2_nand2_1
X_277_ _013_ net33 reset _106_ dvdd dvss sg13g2_o21ai_1
X_278_ _107_ start dvdd dvss sg13g2_inv_1
X_279_ _108_ _107_ stopped net33 dvdd dvss sg13g2_a21o_1
X_280_ _014_ net46 _108_ dvdd dvss sg13g2_and2_1
X_281_ _109_ cycle0 net37 cycle2 dvdd dvss sg13g2_nand3_1
X_282_ _110_ busy _109_ _083_ dvdd dvss sg13g2_a21oi_1
X_283_ _111_ _131_ _031_ dvdd dvss sg13g2_nand2b_1
X_284_ _015_ _046_ _110_ _111_ dvdd dvss sg13g2_o21ai_1
X_285_ _112_ _130_ _023_ dvdd dvss sg13g2_nand2_1
X_286_ _113_ net33 _105_ _112_ dvdd dvss sg13g2_nand3_1
X_287_ _114_ net33 strobe dvdd dvss sg13g2_nand2b_1
X_288_ _016_ net46 _113_ _114_ dvdd dvss sg13g2_o21ai_1
X_289_ _115_ net33 _027_ _083_ dvdd dvss sg13g2_a21o_1
X_290_ _017_ net36 _115_ _132_ dvdd dvss sg13g2_a21o_1
X_291__45 net44 search_gate_clk dvdd dvss sg13g2_inv_1
X_292_ _116_ cycle0 net33 dvdd dvss sg13g2_nand2_1
X_293_ _117_ cycle0 net33 dvdd dvss sg13g2_nor2b_1
X_294_ _118_ _083_ _117_ net37 dvdd dvss sg13g2_o21ai_1
X_295_ _018_ net37 _116_ _118_ dvdd dvss sg13g2_o21ai_1
X_296_ _019_ cycle0 _083_ _117_ dvdd dvss sg13g2_a21o_1
Xbusy__DFF_PN0_ busy result_gates0_gate_clk _000_ net42 dvdd dvss sg13g2_dfrbpq_1
Xcode_high0__DFF_PN0_ code5 result_gates1_gate_gated_clk trial_next5 net42 dvdd dvss sg13g2_dfrbpq_1
Xcode_high1__DFF_PN0_ code6 result_gates1_gate_gated_clk net52 net42 dvdd dvss sg13g2_dfrbpq_1
Xcode_high2__DFF_PN0_ code7 result_gates1_gate_gated_clk trial_next7 net42 dvdd dvss sg13g2_dfrbpq_1
Xcode_high3__DFF_PN0_ code8 result_gates1_gate_gated_clk net49 net41 dvdd dvss sg13g2_dfrbpq_1
Xcode_high4__DFF_PN0_ code9 result_gates1_gate_gated_clk trial_next9 net42 dvdd dvss sg13g2_dfrbpq_1
Xcode_low0__DFF_PN0_ code0 result_gates0_gate_gated_clk trial_next0 net41 dvdd dvss sg13g2_dfrbpq_1
Xcode_low1__DFF_PN0_ code1 result_gates0_gate_gated_clk trial_next1 net41 dvdd dvss sg13g2_dfrbpq_1
Xcode_low2__DFF_PN0_ code2 result_gates0_gate_gated_clk trial_next2 net41 dvdd dvss sg13g2_dfrbpq_1
Xcode_low3__DFF_PN0_ code3 result_gates0_gate_gated_clk trial_next3 net41 dvdd dvss sg13g2_dfrbpq_1
Xcode_low4__DFF_PN0_ code4 result_gates0_gate_gated_clk trial_next4 net41 dvdd dvss sg13g2_dfrbpq_1
Xcycle0__DFFE_PN0P_ cycle0 search_gate_clk _019_ net43 dvdd dvss sg13g2_dfrbpq_1
Xcycle1__DFFE_PN0P_ cycle1 search_gate_clk _018_ net43 dvdd dvss sg13g2_dfrbpq_1
Xcycle2__DFFE_PN0P_ cycle2 search_gate_clk _017_ net43 dvdd dvss sg13g2_dfrbpq_1
Xcycle3__DFFE_PN0P_ cycle3 search_gate_clk _015_ net43 dvdd dvss sg13g2_dfrbpq_1
Xexcite_armed__DFF_NN0_ excite_armed net44 released net19 dvdd dvss sg13g2_dfrbpq_1
Xfanout20 net19 rst_n dvdd dvss sg13g2_buf_1
Xhold46 net45 net53 dvdd dvss sg13g2_dlygate4sd3_1
Xhold47 net46 stopped_next dvdd dvss sg13g2_dlygate4sd3_1
Xhold48 net47 net50 dvdd dvss sg13g2_dlygate4sd3_1
Xhold49 net48 _022_ dvdd dvss sg13g2_dlygate4sd3_1
Xhold50 net49 trial_next8 dvdd dvss sg13g2_dlygate4sd3_1
Xhold51 net50 decision dvdd dvss sg13g2_dlygate4sd3_1
Xhold52 net51 _036_ dvdd dvss sg13g2_dlygate4sd3_1
Xhold53 net52 trial_next6 dvdd dvss sg13g2_dlygate4sd3_1
Xhold54 net53 meta dvdd dvss sg13g2_dlygate4sd3_1
Xhold55 net54 _049_ dvdd dvss sg13g2_dlygate4sd3_1
Xhold56 net55 _050_ dvdd dvss sg13g2_dlygate4sd3_1
Xhold57 net56 cycle2 dvdd dvss sg13g2_dlygate4sd3_1
Xhold58 net57 cycle3 dvdd dvss sg13g2_dlygate4sd3_1
Xhold59 net58 cycle0 dvdd dvss sg13g2_dlygate4sd3_1
Xhold60 net59 cycle1 dvdd dvss sg13g2_dlygate4sd3_1
Xhold61 net60 _023_ dvdd dvss sg13g2_dlygate4sd3_1
Xhold62 net61 _010_ dvdd dvss sg13g2_dlygate4sd3_1
Xmts__DFF_PN0_ mts result_gates1_gate_gated_clk net46 net41 dvdd dvss sg13g2_dfrbpq_1
Xplace34 net33 busy dvdd dvss sg13g2_buf_1
Xplace35 net34 busy dvdd dvss sg13g2_buf_1
Xplace36 net35 net57 dvdd dvss sg13g2_buf_1
Xplace37 net36 net56 dvdd dvss sg13g2_buf_1
Xplace38 net37 cycle1 dvdd dvss sg13g2_buf_1
Xplace39 net38 cycle1 dvdd dvss sg13g2_buf_1
Xplace40 net39 cycle0 dvdd dvss sg13g2_buf_1
Xplace41 net40 net43 dvdd dvss sg13g2_buf_1
Xplace42 net41 net42 dvdd dvss sg13g2_buf_1
Xplace43 net42 net43 dvdd dvss sg13g2_buf_1
Xplace44 net43 net19 dvdd dvss sg13g2_buf_1
Xreleased__DFFE_PN0P_ released result_gates0_gate_clk _013_ net19 dvdd dvss sg13g2_dfrbpq_1
Xresult_gates0_gate_integrated result_gates0_gate_gated_clk result_gates0_gate_clk finishing dvdd dvss sg13g2_lgcp_1
Xresult_gates1_gate_integrated result_gates1_gate_gated_clk result_gates0_gate_clk finishing dvdd dvss sg13g2_lgcp_1
Xsearch_gate_integrated search_clk search_gate_clk search_enable dvdd dvss sg13g2_lgcp_1
Xsequence_gate_integrated result_gates0_gate_clk search_gate_clk sequence_enable dvdd dvss sg13g2_lgcp_1
Xstate_gate_integrated search_gate_clk clk state_gate_enable dvdd dvss sg13g2_lgcp_1
Xstopped__DFFE_PN0P_ stopped result_gates0_gate_clk _014_ net42 dvdd dvss sg13g2_dfrbpq_1
Xstrobe__DFFE_PN0P_ strobe result_gates0_gate_clk _016_ net42 dvdd dvss sg13g2_dfrbpq_1
Xtrial_gates0_gate_integrated trial_gates0_gate_gated_clk search_clk trial_gates0_gate_enable dvdd dvss sg13g2_lgcp_1
Xtrial_gates1_gate_integrated trial_gates1_gate_gated_clk search_clk trial_gates1_gate_enable dvdd dvss sg13g2_lgcp_1
Xtrial_gates2_gate_integrated trial_gates2_gate_gated_clk search_clk trial_gates2_gate_enable dvdd dvss sg13g2_lgcp_1
Xtrial_gates3_gate_integrated trial_gates3_gate_gated_clk search_clk trial_gates3_gate_enable dvdd dvss sg13g2_lgcp_1
Xtrial_gates4_gate_integrated trial_gates4_gate_gated_clk search_clk trial_gates4_gate_enable dvdd dvss sg13g2_lgcp_1
Xtrial_pairs0_bits0__DFF_PN0_ dac0 trial_gates0_gate_gated_clk _001_ net40 dvdd dvss sg13g2_dfrbpq_1
Xtrial_pairs0_bits1__DFF_PN0_ dac1 trial_gates0_gate_gated_clk _002_ net40 dvdd dvss sg13g2_dfrbpq_1
Xtrial_pairs1_bits0__DFF_PN0_ dac2 trial_gates1_gate_gated_clk _003_ net40 dvdd dvss sg13g2_dfrbpq_1
Xtrial_pairs1_bits1__DFF_PN0_ dac3 trial_gates1_gate_gated_clk _004_ net40 dvdd dvss sg13g2_dfrbpq_1
Xtrial_pairs2_bits0__DFF_PN0_ dac4 trial_gates2_gate_gated_clk _005_ net40 dvdd dvss sg13g2_dfrbpq_1
Xtrial_pairs2_bits1__DFF_PN0_ dac5 trial_gates2_gate_gated_clk _006_ net40 dvdd dvss sg13g2_dfrbpq_1
Xtrial_pairs3_bits0__DFF_PN0_ dac6 trial_gates3_gate_gated_clk _007_ net40 dvdd dvss sg13g2_dfrbpq_1
Xtrial_pairs3_bits1__DFF_PN0_ dac7 trial_gates3_gate_gated_clk _008_ net40 dvdd dvss sg13g2_dfrbpq_1
Xtrial_pairs4_bits0__DFF_PN0_ dac8 trial_gates4_gate_gated_clk _009_ net43 dvdd dvss sg13g2_dfrbpq_1
Xtrial_pairs4_bits1__DFF_PN1_ _010_ trial_gates4_gate_gated_clk _011_ net43 dvdd dvss sg13g2_dfrbpq_1
Xvalid__DFF_PN0_ valid result_gates0_gate_gated_clk net net41 dvdd dvss sg13g2_dfrbpq_1
Xvalid__DFF_PN0__1 net dvdd dvss sg13g2_tiehi
C_000_ _000_ dvss 0.3215f
C_001_ _001_ dvss 0.1337f
C_002_ _002_ dvss 3.224f
C_003_ _003_ dvss 2.112f
C_004_ _004_ dvss 1.675f
C_005_ _005_ dvss 1.831f
C_006_ _006_ dvss 2.062f
C_007_ _007_ dvss 2.728f
C_008_ _008_ dvss 1.212f
C_009_ _009_ dvss 0.1004f
C_010_ _010_ dvss 1.753f
C_011_ _011_ dvss 1.443f
C_013_ _013_ dvss 0.5308f
C_014_ _014_ dvss 0.5476f
C_015_ _015_ dvss 0.8186f
C_016_ _016_ dvss 0.4292f
C_017_ _017_ dvss 0.8748f
C_018_ _018_ dvss 0.0946f
C_019_ _019_ dvss 1.136f
C_021_ _021_ dvss 3.509f
C_022_ _022_ dvss 1.548f
C_023_ _023_ dvss 5.103f
C_024_ _024_ dvss 12.35f
C_025_ _025_ dvss 3.665f
C_026_ _026_ dvss 0.7511f
C_027_ _027_ dvss 4.652f
C_028_ _028_ dvss 9.116f
C_029_ _029_ dvss 10.64f
C_030_ _030_ dvss 0.0946f
C_031_ _031_ dvss 5.972f
C_032_ _032_ dvss 1.933f
C_033_ _033_ dvss 4.744f
C_034_ _034_ dvss 12.69f
C_035_ _035_ dvss 1.879f
C_036_ _036_ dvss 0.6033f
C_037_ _037_ dvss 8.36f
C_038_ _038_ dvss 1.68f
C_039_ _039_ dvss 0.5012f
C_040_ _040_ dvss 0.8861f
C_041_ _041_ dvss 1.078f
C_042_ _042_ dvss 12.36f
C_043_ _043_ dvss 1.971f
C_044_ _044_ dvss 4.234f
C_045_ _045_ dvss 2.165f
C_046_ _046_ dvss 7.822f
C_047_ _047_ dvss 0.8265f
C_048_ _048_ dvss 5.536f
C_049_ _049_ dvss 5.348f
C_050_ _050_ dvss 0.7438f
C_051_ _051_ dvss 0.6675f
C_052_ _052_ dvss 2.427f
C_053_ _053_ dvss 13.17f
C_054_ _054_ dvss 0.3173f
C_055_ _055_ dvss 0.7559f
C_056_ _056_ dvss 0.3928f
C_057_ _057_ dvss 2.241f
C_058_ _058_ dvss 3.095f
C_059_ _059_ dvss 3.273f
C_060_ _060_ dvss 0.9278f
C_061_ _061_ dvss 2.194f
C_062_ _062_ dvss 0.7248f
C_063_ _063_ dvss 0.6019f
C_064_ _064_ dvss 1.248f
C_065_ _065_ dvss 1.043f
C_066_ _066_ dvss 1.062f
C_067_ _067_ dvss 0.6675f
C_068_ _068_ dvss 0.8497f
C_069_ _069_ dvss 0.3135f
C_070_ _070_ dvss 1.366f
C_071_ _071_ dvss 0.534f
C_072_ _072_ dvss 1.485f
C_073_ _073_ dvss 0.5046f
C_074_ _074_ dvss 0.3985f
C_075_ _075_ dvss 2.543f
C_076_ _076_ dvss 2.087f
C_077_ _077_ dvss 1.197f
C_078_ _078_ dvss 0.5072f
C_079_ _079_ dvss 0.6247f
C_081_ _081_ dvss 1.318f
C_082_ _082_ dvss 2.614f
C_083_ _083_ dvss 8.832f
C_084_ _084_ dvss 0.572f
C_085_ _085_ dvss 2.102f
C_086_ _086_ dvss 0.4761f
C_087_ _087_ dvss 0.852f
C_088_ _088_ dvss 1.019f
C_089_ _089_ dvss 1.522f
C_090_ _090_ dvss 1.21f
C_091_ _091_ dvss 0.9602f
C_092_ _092_ dvss 1.223f
C_093_ _093_ dvss 0.7202f
C_094_ _094_ dvss 0.6758f
C_095_ _095_ dvss 1.463f
C_096_ _096_ dvss 1.436f
C_097_ _097_ dvss 1.134f
C_098_ _098_ dvss 0.3091f
C_099_ _099_ dvss 0.5401f
C_100_ _100_ dvss 1.51f
C_101_ _101_ dvss 1.371f
C_102_ _102_ dvss 0.2914f
C_103_ _103_ dvss 0.256f
C_104_ _104_ dvss 0.8224f
C_105_ _105_ dvss 10.28f
C_106_ _106_ dvss 0.7049f
C_107_ _107_ dvss 1.597f
C_108_ _108_ dvss 1.013f
C_109_ _109_ dvss 0.4657f
C_110_ _110_ dvss 2.226f
C_111_ _111_ dvss 1.222f
C_112_ _112_ dvss 0.4241f
C_113_ _113_ dvss 4.274f
C_114_ _114_ dvss 0.6561f
C_115_ _115_ dvss 3.032f
C_116_ _116_ dvss 0.5283f
C_117_ _117_ dvss 0.9887f
C_118_ _118_ dvss 0.5204f
C_121_ _121_ dvss 6.041f
C_122_ _122_ dvss 2.004f
C_124_ _124_ dvss 9.525f
C_125_ _125_ dvss 21.9f
C_127_ _127_ dvss 1.715f
C_130_ _130_ dvss 10.28f
C_131_ _131_ dvss 11.1f
C_132_ _132_ dvss 1.853f
C_133_ _133_ dvss 1.123f
Cbusy busy dvss 15.04f
Cclk clk dvss 8.203f
Ccode0 code0 dvss 5.975f
Ccode1 code1 dvss 11.3f
Ccode2 code2 dvss 8.495f
Ccode3 code3 dvss 8.176f
Ccode4 code4 dvss 7.567f
Ccode5 code5 dvss 9.748f
Ccode6 code6 dvss 9.305f
Ccode7 code7 dvss 10.17f
Ccode8 code8 dvss 7.998f
Ccode9 code9 dvss 6.635f
Ccycle0 cycle0 dvss 6.81f
Ccycle1 cycle1 dvss 12.75f
Ccycle2 cycle2 dvss 7.802f
Ccycle3 cycle3 dvss 3.206f
Cdac0 dac0 dvss 6.311f
Cdac1 dac1 dvss 3.253f
Cdac2 dac2 dvss 2.273f
Cdac3 dac3 dvss 4.987f
Cdac4 dac4 dvss 2.333f
Cdac5 dac5 dvss 6.635f
Cdac6 dac6 dvss 3.956f
Cdac7 dac7 dvss 5.991f
Cdac8 dac8 dvss 6.97f
Cdac9 dac9 dvss 3.129f
Cdecision decision dvss 1.936f
Cdecisions0 decisions0 dvss 3.488f
Cdecisions1 decisions1 dvss 3.045f
Cdecisions2 decisions2 dvss 2.841f
Cdecisions3 decisions3 dvss 2.423f
Cdone done dvss 3.133f
Cexcite excite dvss 2.859f
Cexcite_armed excite_armed dvss 0.1843f
Cfinishing finishing dvss 17.6f
Clatch latch dvss 4.321f
Cmeta meta dvss 1.877f
Cmts mts dvss 6.395f
Cnet net dvss 1.596f
Cnet19 net19 dvss 6.748f
Cnet33 net33 dvss 11.91f
Cnet34 net34 dvss 8.208f
Cnet35 net35 dvss 8.611f
Cnet36 net36 dvss 7.022f
Cnet37 net37 dvss 7.461f
Cnet38 net38 dvss 6.637f
Cnet39 net39 dvss 8.945f
Cnet40 net40 dvss 12.31f
Cnet41 net41 dvss 8.846f
Cnet42 net42 dvss 9.7f
Cnet43 net43 dvss 16.34f
Cnet44 net44 dvss 0.4002f
Cnet45 net45 dvss 11.29f
Cnet46 net46 dvss 5.716f
Cnet47 net47 dvss 15.3f
Cnet48 net48 dvss 0.9094f
Cnet49 net49 dvss 1.351f
Cnet50 net50 dvss 4.027f
Cnet51 net51 dvss 1.347f
Cnet52 net52 dvss 1.234f
Cnet53 net53 dvss 1.553f
Cnet54 net54 dvss 2.008f
Cnet55 net55 dvss 1.205f
Cnet56 net56 dvss 10.96f
Cnet57 net57 dvss 13.88f
Cnet58 net58 dvss 1.429f
Cnet59 net59 dvss 6.328f
Cnet60 net60 dvss 4.239f
Cnet61 net61 dvss 0.1729f
Creleased released dvss 1.797f
Creset reset dvss 4.412f
Cresult_gates0_gate_clk result_gates0_gate_clk dvss 9.11f
Cresult_gates0_gate_gated_clk result_gates0_gate_gated_clk dvss 4.678f
Cresult_gates1_gate_gated_clk result_gates1_gate_gated_clk dvss 6.067f
Crst_n rst_n dvss 1.741f
Csearch_clk search_clk dvss 11.15f
Csearch_enable search_enable dvss 3.598f
Csearch_gate_clk search_gate_clk dvss 14.46f
Csequence_enable sequence_enable dvss 1.763f
Cstart start dvss 6.458f
Cstate_gate_enable state_gate_enable dvss 1.516f
Cstopped stopped dvss 11.02f
Cstopped_next stopped_next dvss 3.532f
Cstrobe strobe dvss 1.51f
Ctrial_gates0_gate_enable trial_gates0_gate_enable dvss 2.442f
Ctrial_gates0_gate_gated_clk trial_gates0_gate_gated_clk dvss 3.834f
Ctrial_gates1_gate_enable trial_gates1_gate_enable dvss 1.953f
Ctrial_gates1_gate_gated_clk trial_gates1_gate_gated_clk dvss 4.944f
Ctrial_gates2_gate_enable trial_gates2_gate_enable dvss 2.586f
Ctrial_gates2_gate_gated_clk trial_gates2_gate_gated_clk dvss 1.932f
Ctrial_gates3_gate_enable trial_gates3_gate_enable dvss 2.677f
Ctrial_gates3_gate_gated_clk trial_gates3_gate_gated_clk dvss 2.77f
Ctrial_gates4_gate_enable trial_gates4_gate_enable dvss 2.849f
Ctrial_gates4_gate_gated_clk trial_gates4_gate_gated_clk dvss 3.289f
Ctrial_next0 trial_next0 dvss 6.154f
Ctrial_next1 trial_next1 dvss 6.76f
Ctrial_next2 trial_next2 dvss 7.135f
Ctrial_next3 trial_next3 dvss 9.829f
Ctrial_next4 trial_next4 dvss 4.833f
Ctrial_next5 trial_next5 dvss 0.6138f
Ctrial_next6 trial_next6 dvss 0.2391f
Ctrial_next7 trial_next7 dvss 2.927f
Ctrial_next8 trial_next8 dvss 2.944f
Ctrial_next9 trial_next9 dvss 5.692f
Cvalid valid dvss 0.2501f
.ends sar_controller_cells
