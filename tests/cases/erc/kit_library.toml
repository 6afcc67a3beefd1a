# The ERC verdict we expect for each standard cell of the kit's CDL, in the CDL's order.
# Each was read by hand from the cell's device lines, apart from the ERC, so that the ERC can be tested against it.

[cell.sg13g2_a21o_1]
kind = "combinational"
why = "net1 is the AOI of A1 and A2 with B1, the series pair MN0 and MN1 beside MN2 against MP0 and MP1 in parallel in series with MP2, and MP3 with MN3 invert it onto X. Both trees are complementary, so every node is full swing in every vector."

[cell.sg13g2_a21o_2]
kind = "combinational"
why = "net1 is the AOI of A1 and A2 with B1, the series pair MN0 and MN1 beside MN2 against MP0 and MP1 in parallel in series with MP2, and MP3 with MN3 invert it onto X. Both trees are complementary, so every node is full swing in every vector."

[cell.sg13g2_a21oi_1]
kind = "combinational"
why = "Y is the AOI of A1 and A2 with B1, the series pair MN1 and MN2 beside MN0 against MP0 and MP1 in parallel in series with MP2. The trees are complementary, so Y is full swing in every vector."

[cell.sg13g2_a21oi_2]
kind = "combinational"
why = "Y is the AOI of A1 and A2 with B1, the series pair MN1 and MN2 beside MN0 against MP0 and MP1 in parallel in series with MP2. The trees are complementary, so Y is full swing in every vector."

[cell.sg13g2_a221oi_1]
kind = "combinational"
why = "Y is the AOI of A1 and A2, B1 and B2, and C1, three NMOS branches against the parallel pairs MP0 with MP3 and MP1 with MP4 in series with MP2. The trees are complementary, so Y is full swing in every vector."

[cell.sg13g2_and2_1]
kind = "combinational"
why = "net4 is the NAND of A and B, MN0 and MN1 in series against MP0 and MP1 in parallel, and MP2 with MN2 invert it onto X. Both stages are static, so every node is full swing in every vector."

[cell.sg13g2_and2_2]
kind = "combinational"
why = "net1 is the NAND of A and B, MN0 and MN1 in series against MP0 and MP1 in parallel, and MP2 with MN2 invert it onto X. Both stages are static, so every node is full swing in every vector."

[cell.sg13g2_and3_1]
kind = "combinational"
why = "net2 is the NAND of A, B and C, MN0 to MN2 in series against MP0 to MP2 in parallel, and MP3 with MN3 invert it onto X. Both stages are static, so every node is full swing in every vector."

[cell.sg13g2_and3_2]
kind = "combinational"
why = "net2 is the NAND of A, B and C, MN0 to MN2 in series against MP0 to MP2 in parallel, and MP3 with MN3 invert it onto X. Both stages are static, so every node is full swing in every vector."

[cell.sg13g2_and4_1]
kind = "combinational"
why = "net1 is the NAND of A to D, MN0 to MN3 in series against MP0 to MP3 in parallel, and MP4 with MN4 invert it onto X. Both stages are static, so every node is full swing in every vector."

[cell.sg13g2_and4_2]
kind = "combinational"
why = "net1 is the NAND of A to D, MN0 to MN3 in series against MP0 to MP3 in parallel, and MP4 with MN4 invert it onto X. Both stages are static, so every node is full swing in every vector."

[cell.sg13g2_antennanp]
kind = "antenna"
why = "The cell holds only the antenna diodes DD0 (dpantenna to VDD) and DD1 (dantenna to VSS) on A, which the rule reads and passes over. A is an input, so there is no gate-feeding node and nothing to flag."

[cell.sg13g2_buf_1]
kind = "combinational"
why = "MP0 and MN0 invert A onto net1, and MP1 with MN1 invert it again onto X. Both stages are static inverters, so both nodes are full swing in every vector."

[cell.sg13g2_buf_16]
kind = "combinational"
why = "MP0 and MN0 invert A onto net1, and MP1 with MN1 invert it again onto X. Both stages are static inverters, so both nodes are full swing in every vector."

[cell.sg13g2_buf_2]
kind = "combinational"
why = "MP0 and MN0 invert A onto net1, and MP1 with MN1 invert it again onto X. Both stages are static inverters, so both nodes are full swing in every vector."

[cell.sg13g2_buf_4]
kind = "combinational"
why = "MP0 and MN0 invert A onto net1, and MP1 with MN1 invert it again onto X. Both stages are static inverters, so both nodes are full swing in every vector."

[cell.sg13g2_buf_8]
kind = "combinational"
why = "MP0 and MN0 invert A onto net1, and MP1 with MN1 invert it again onto X. Both stages are static inverters, so both nodes are full swing in every vector."

[cell.sg13g2_decap_4]
kind = "decap"
why = "MN0 has its gate on VDD and its drain and source on VSS, and MP0 the other way round, so neither is diode-connected and each channel joins a supply only to itself, with no short in any vector. No net but the supplies gates a device, so there is no gate-feeding node."

[cell.sg13g2_decap_8]
kind = "decap"
why = "MN0 has its gate on VDD and its drain and source on VSS, and MP0 the other way round, so neither is diode-connected and each channel joins a supply only to itself, with no short in any vector. No net but the supplies gates a device, so there is no gate-feeding node."

[cell.sg13g2_dfrbp_1]
kind = "sequential"
held = ["Q", "Q_N", "net1", "net2", "net4", "net5", "net6"]
why = "The master takes Db, the NAND of D and RESET_B, through the transmission gate MN4 and MP4 into net6 with CLK low, and the slave takes net4 through MN9 and MP9 into net5 with CLK high, each latch's clocked feedback (MP6 and MN5 into net6, MP11 and MN10 into net5) being off while its gate conducts, so nothing fights. With RESET_B high, CLK high holds net6 and net4 with net5, net2, net1, Q and Q_N following, CLK low holds net5, net2, net1, Q and Q_N, and RESET_B low fixes them all."

[cell.sg13g2_dfrbp_2]
kind = "sequential"
held = ["Q", "Q_N", "net1", "net2", "net4", "net5", "net6"]
why = "The master takes Db, the NAND of D and RESET_B, through the transmission gate MN4 and MP4 into net6 with CLK low, and the slave takes net4 through MN9 and MP9 into net5 with CLK high, each latch's clocked feedback (MP6 and MN5 into net6, MP11 and MN10 into net5) being off while its gate conducts, so nothing fights. With RESET_B high, CLK high holds net6 and net4 with net5, net2, net1, Q and Q_N following, CLK low holds net5, net2, net1, Q and Q_N, and RESET_B low fixes them all."

[cell.sg13g2_dlhq_1]
kind = "sequential"
held = ["Q", "qint", "qint_b"]
why = "qint is written from Db by the clocked inverter MP3, MP4, MN3, MN4 while GATE is high and kept from qint_b by the clocked inverter MP5, MP6, MN5, MN6 while GATE is low, the two never on together. With GATE low, qint, qint_b and Q are held full swing in both states."

[cell.sg13g2_dlhr_1]
kind = "sequential"
held = ["Q", "Q_N", "qint", "qint_b", "qintn_b"]
why = "qint is written from Db by MP3, MP4, MN3, MN4 while GATE is high and kept by the clocked feedback MP5, MP6, MN5, MN6 while GATE is low, and qint_b is the NAND of qint and RESET_B (MP7, MP8, MN7, MN8), so RESET_B low fixes qint_b high and, with GATE low, qint low. Only with GATE low and RESET_B high are qint, qint_b, qintn_b, Q and Q_N held, full swing in both states."

[cell.sg13g2_dlhrq_1]
kind = "sequential"
held = ["Q", "qint", "qint_b"]
why = "qint is written from Db by MP3, MP4, MN3, MN4 while GATE is high and kept by the clocked feedback MP5, MP6, MN5, MN6 while GATE is low, and qint_b is the NAND of qint and RESET_B (MP7, MP8, MN7, MN8), so RESET_B low fixes qint_b high and, with GATE low, qint low. Only with GATE low and RESET_B high are qint, qint_b and Q held, full swing in both states."

[cell.sg13g2_dllr_1]
kind = "sequential"
held = ["Q", "Q_N", "qint", "qint_b", "qintn_b"]
why = "gnb and gnbb are GATE_N inverted once and twice, qint is written from Db by MP3, MP4, MN3, MN4 while GATE_N is low and kept by the clocked feedback MP5, MP6, MN5, MN6 while GATE_N is high, and qint_b is the NAND of qint and RESET_B. Only with GATE_N high and RESET_B high are qint, qint_b, qintn_b, Q and Q_N held, full swing in both states."

[cell.sg13g2_dllrq_1]
kind = "sequential"
held = ["Q", "qint", "qint_b"]
why = "gnb and gnbb are GATE_N inverted once and twice, qint is written from Db by MP3, MP4, MN3, MN4 while GATE_N is low and kept by the clocked feedback MP5, MP6, MN5, MN6 while GATE_N is high, and qint_b is the NAND of qint and RESET_B. Only with GATE_N high and RESET_B high are qint, qint_b and Q held, full swing in both states."

[cell.sg13g2_dlygate4sd1_1]
kind = "combinational"
why = "Four static inverters in a chain take A through net1, net2 and net3 to X. Every node is full swing in every vector."

[cell.sg13g2_dlygate4sd2_1]
kind = "combinational"
why = "Four static inverters in a chain take A through net1, net2 and net3 to X, with the longer channels of MP1 and MP2 (0.25 um) and MN1 and MN2 (0.18 um) only slowing it. Every node is full swing in every vector."

[cell.sg13g2_dlygate4sd3_1]
kind = "combinational"
why = "Four static inverters in a chain take A through net1, net2 and net3 to X, with the 0.5 um channels of MP1, MP2, MN1 and MN2 only slowing it. Every node is full swing in every vector."

[cell.sg13g2_ebufn_2]
kind = "three_state"
three_state = { Z = "!TE_B" }
why = "net1 is the inverse of A and net3 that of TE_B, and Z is driven from net1 by MP3 and MN2 only while TE_B is low, through the enables MP2 (TE_B) and MN3 (net3), so Z floats by design with TE_B high, as the Liberty three_state TE_B says. Whenever it is driven, Z is full swing."

[cell.sg13g2_ebufn_4]
kind = "three_state"
three_state = { Z = "!TE_B" }
why = "net23 is the inverse of A and net21 that of TE_B, and Z is driven from net23 by MP3 and MN2 only while TE_B is low, through the enables MP2 (TE_B) and MN3 (net21), so Z floats by design with TE_B high, as the Liberty three_state TE_B says. Whenever it is driven, Z is full swing."

[cell.sg13g2_ebufn_8]
kind = "three_state"
three_state = { Z = "!TE_B" }
why = "net21 is the inverse of A and net22 that of TE_B, and Z is driven from net21 by MP3 and MN2 only while TE_B is low, through the enables MP2 (TE_B) and MN3 (net22), so Z floats by design with TE_B high, as the Liberty three_state TE_B says. Whenever it is driven, Z is full swing."

[cell.sg13g2_einvn_2]
kind = "three_state"
three_state = { Z = "!TE_B" }
why = "TE is the inverse of TE_B, and Z is the inverse of A through MP2 and MN1 only while TE_B is low, through the enables MP1 (TE_B) and MN2 (TE), so Z floats by design with TE_B high, as the Liberty three_state TE_B says. Whenever it is driven, Z is full swing."

[cell.sg13g2_einvn_4]
kind = "three_state"
three_state = { Z = "!TE_B" }
why = "TE is the inverse of TE_B, and Z is the inverse of A through MP2 and MN1 only while TE_B is low, through the enables MP1 (TE_B) and MN2 (TE), so Z floats by design with TE_B high, as the Liberty three_state TE_B says. Whenever it is driven, Z is full swing."

[cell.sg13g2_einvn_8]
kind = "three_state"
three_state = { Z = "!TE_B" }
why = "TE is the inverse of TE_B, and Z is the inverse of A through MP2 and MN1 only while TE_B is low, through the enables MP1 (TE_B) and MN2 (TE), so Z floats by design with TE_B high, as the Liberty three_state TE_B says. Whenever it is driven, Z is full swing."

[cell.sg13g2_inv_1]
kind = "combinational"
why = "A static inverter, MP0 and MN0, so Y is full swing in every vector."

[cell.sg13g2_inv_16]
kind = "combinational"
why = "A static inverter, MP0 and MN0, so Y is full swing in every vector."

[cell.sg13g2_inv_2]
kind = "combinational"
why = "A static inverter, MP0 and MN0, so Y is full swing in every vector."

[cell.sg13g2_inv_4]
kind = "combinational"
why = "A static inverter, MP0 and MN0, so Y is full swing in every vector."

[cell.sg13g2_inv_8]
kind = "combinational"
why = "A static inverter, MP0 and MN0, so Y is full swing in every vector."

[cell.sg13g2_lgcp_1]
kind = "sequential"
held = ["GCLK", "int_GATE", "net1", "net3"]
why = "net1 is written from GATE by the clocked inverter MP2, MP3, MN2, MN3 while CLK is low and kept from int_GATE by MP5, MP6, MN5, MN6 while CLK is high, and net3, the NAND of CLK and int_GATE, is inverted onto GCLK by MP9 and MN9. With CLK high, net1, int_GATE, net3 and GCLK are held full swing, and with CLK low net3 is high and GCLK low whatever the latch holds."

[cell.sg13g2_mux2_1]
kind = "combinational"
why = "Sb is the inverse of S, and net6 is the inverse of A0 through MP1, MP2, MN1, MN2 with S low or of A1 through MP3, MP4, MN3, MN4 with S high, exactly one branch conducting. MP5 and MN5 invert net6 onto X, so every node is full swing."

[cell.sg13g2_mux2_2]
kind = "combinational"
why = "Sb is the inverse of S, and net6 is the inverse of A0 through MP1, MP2, MN1, MN2 with S low or of A1 through MP3, MP4, MN3, MN4 with S high, exactly one branch conducting. MP5 and MN5 invert net6 onto X, so every node is full swing."

[cell.sg13g2_mux4_1]
kind = "combinational"
why = "low and high are the inverses of A0 or A1 and of A2 or A3, each from two clocked inverters steered by S0 and S0b, and the full transmission gates MN6 with MP6 and MN11 with MP11 pass low or high onto Xb by S1. Both devices of the conducting gate are on, so each level passes strongly, and MP12 with MN12 restore X."

[cell.sg13g2_nand2_1]
kind = "combinational"
why = "Y is the NAND of A and B, MN0 and MN1 in series against MP0 and MP1 in parallel, so Y is full swing in every vector."

[cell.sg13g2_nand2_2]
kind = "combinational"
why = "Y is the NAND of A and B, MN0 and MN1 in series against MP0 and MP1 in parallel, so Y is full swing in every vector."

[cell.sg13g2_nand2b_1]
kind = "combinational"
why = "MP1 and MN0 invert A_N onto net2, and Y is the NAND of net2 and B, MN1 and MN2 in series against MP0 and MP2 in parallel. Both stages are static, so every node is full swing."

[cell.sg13g2_nand2b_2]
kind = "combinational"
why = "MP0 and MN0 invert A_N onto the internal net A, and Y is the NAND of A and B, MN1 and MN2 in series against MP1 and MP2 in parallel. Both stages are static, so every node is full swing."

[cell.sg13g2_nand3_1]
kind = "combinational"
why = "Y is the NAND of A, B and C, MN0 to MN2 in series against MP0 to MP2 in parallel, so Y is full swing in every vector."

[cell.sg13g2_nand3b_1]
kind = "combinational"
why = "MP0 and MN0 invert A_N onto net1, and Y is the NAND of net1, B and C, MN1 to MN3 in series against MP1 to MP3 in parallel. Both stages are static, so every node is full swing."

[cell.sg13g2_nand4_1]
kind = "combinational"
why = "Y is the NAND of A to D, MN0 to MN3 in series against MP0 to MP3 in parallel, so Y is full swing in every vector."

[cell.sg13g2_nor2_1]
kind = "combinational"
why = "Y is the NOR of A and B, MP0 and MP1 in series against MN0 and MN1 in parallel, so Y is full swing in every vector."

[cell.sg13g2_nor2_2]
kind = "combinational"
why = "Y is the NOR of A and B, MP0 and MP1 in series against MN0 and MN1 in parallel, so Y is full swing in every vector."

[cell.sg13g2_nor2b_1]
kind = "combinational"
why = "MP0 and MN0 invert B_N onto the internal net B, and Y is the NOR of A and B, MP1 and MP2 in series against MN1 and MN2 in parallel. Both stages are static, so every node is full swing."

[cell.sg13g2_nor2b_2]
kind = "combinational"
why = "MP0 and MN0 invert B_N onto the internal net B, and Y is the NOR of A and B, MP1 and MP2 in series against MN1 and MN2 in parallel. Both stages are static, so every node is full swing."

[cell.sg13g2_nor3_1]
kind = "combinational"
why = "Y is the NOR of A, B and C, MP0 to MP2 in series against MN0 to MN2 in parallel, so Y is full swing in every vector."

[cell.sg13g2_nor3_2]
kind = "combinational"
why = "Y is the NOR of A, B and C, MP0 to MP2 in series against MN0 to MN2 in parallel, so Y is full swing in every vector."

[cell.sg13g2_nor4_1]
kind = "combinational"
why = "Y is the NOR of A to D, MP0 to MP3 in series against MN0 to MN3 in parallel, so Y is full swing in every vector."

[cell.sg13g2_nor4_2]
kind = "combinational"
why = "Y is the NOR of A to D, MP0 to MP3 in series against MN0 to MN3 in parallel, so Y is full swing in every vector."

[cell.sg13g2_o21ai_1]
kind = "combinational"
why = "Y is the OAI of A1 or A2 with B1, MN0 and MN2 in parallel under MN1 against MP0 and MP1 in series beside MP2, all drawn at L = 0.15 um. The trees are complementary, so Y is full swing in every vector."

[cell.sg13g2_or2_1]
kind = "combinational"
why = "net2 is the NOR of A and B, MP0 and MP1 in series against MN0 and MN1 in parallel, and MP2 with MN2 invert it onto X. Both stages are static, so every node is full swing."

[cell.sg13g2_or2_2]
kind = "combinational"
why = "net2 is the NOR of A and B, MP0 and MP1 in series against MN0 and MN1 in parallel, and MP2 with MN2 invert it onto X. Both stages are static, so every node is full swing."

[cell.sg13g2_or3_1]
kind = "combinational"
why = "net1 is the NOR of A, B and C, MP0 to MP2 in series against MN0 to MN2 in parallel, and MP3 with MN3 invert it onto X. Both stages are static, so every node is full swing."

[cell.sg13g2_or3_2]
kind = "combinational"
why = "net1 is the NOR of A, B and C, MP0 to MP2 in series against MN0 to MN2 in parallel, and MP3 with MN3 invert it onto X. Both stages are static, so every node is full swing."

[cell.sg13g2_or4_1]
kind = "combinational"
why = "net1 is the NOR of A to D, MP0 to MP3 in series against MN0 to MN3 in parallel, and MP4 with MN4 invert it onto X. Both stages are static, so every node is full swing."

[cell.sg13g2_or4_2]
kind = "combinational"
why = "net1 is the NOR of A to D, MP0 to MP3 in series against MN0 to MN3 in parallel, and MP4 with MN4 invert it onto X. Both stages are static, so every node is full swing."

[cell.sg13g2_sdfbbp_1]
kind = "sequential"
held = ["DbLatchM", "DbbLatch2", "DbbTG", "Q", "Q_N", "pre_q", "pre_qb"]
why = "Db, the inverted scan mux of D and SCD, passes through the transmission gate MP8 and MN8 into DbbTG with CLK low, and the master (the gate DbLatchM with SET_B and resetbb, fed back by MP12, MP13, MN12, MN13) and the slave (DbbLatch2 from MP14, MP15, MN14, MN15, the gate pre_q, fed back by MP16, MP17, MN16, MN17) each turn their feedback off while written, so nothing fights. SET_B or RESET_B low, or both, fix DbLatchM and pre_q to full levels, and otherwise the holding latch and all after it are held full swing."

[cell.sg13g2_sighold]
kind = "keeper"
held = ["SH", "net1"]
why = "SH is an inout pin and so a free node, kept by the inverter MP1 and MN1 onto net1 and the long, weak inverter MP0 and MN0 (L = 0.7 um) back onto SH, at whichever level the bus last left. Both consistent states drive SH and net1 full swing, so both are held and nothing is flagged."

[cell.sg13g2_slgcp_1]
kind = "sequential"
held = ["GCLK", "int_GATE", "net5", "net6"]
why = "net1, the NOR of GATE and SCE, passes through the transmission gate MP4 and MN4 into net6 with CLK low, the clocked feedback MP6, MP7, MN6, MN7 from int_GATE keeps net6 with CLK high, and net5, the NAND of CLK and int_GATE, is inverted onto GCLK by MP10 and MN10. With CLK high, net6, int_GATE, net5 and GCLK are held full swing, while net1 follows its inputs in every vector."

[cell.sg13g2_tiehi]
kind = "tie"
flags = ["net1 weak"]
why = "net1 is held low only by the diode-connected MN0, a threshold above VSS, by design, so that no gate of the cell is tied straight to a rail, and it feeds MP0's gate. MP0 drives net2 high, MN1 pulls net3 low and MP1 drives L_HI strongly high, so the rest of the cell is full swing once net1 is low."

[cell.sg13g2_tielo]
kind = "tie"
flags = ["net2 weak"]
why = "net2 is held high only by the diode-connected MP0, a threshold below VDD, by design, so that no gate of the cell is tied straight to a rail, and it feeds MN0's gate. MN0 pulls net3 low, MP1 drives net1 high and MN1 drives L_LO strongly low, so the rest of the cell is full swing once net2 is high."

[cell.sg13g2_xnor2_1]
kind = "combinational"
why = "net1 is the NAND of A and B (MP0, MP1, MN0, MN1), and Y is pulled high by MP4 when net1 is low or by MP2 and MP3 when both inputs are low, and pulled low by MN3 over MN2 or MN4 otherwise. The trees are complementary, so every node is full swing."

[cell.sg13g2_xor2_1]
kind = "combinational"
why = "net1 is the NOR of A and B (MP0, MP1, MN0, MN1), and X is pulled low by MN2 when net1 is high or by MN3 and MN4 when both inputs are high, and pulled high by MP3 over MP2 or MP4 otherwise. The trees are complementary, so every node is full swing."

[cell.sg13g2_a22oi_1]
kind = "combinational"
why = "Y is the AOI of A1 and A2 with B1 and B2, the series pairs MN2 with MN3 and MN0 with MN1 against MP0 and MP2 in parallel in series with MP1 and MP3 in parallel. The trees are complementary, so Y is full swing in every vector."

[cell.sg13g2_sdfrbpq_1]
kind = "sequential"
held = ["Q", "net2", "net4", "net5", "net6"]
why = "Db is the inverted scan mux of D and SCD (MP1 to MP4, MN1 to MN4), Dbb its inverse and Dbbb the NAND of Dbb and RESET_B, which feeds the master and slave of dfrbp, each latch's clocked feedback off while its transmission gate conducts. With RESET_B high, CLK high holds net6 and net4 with net5, net2 and Q following, CLK low holds net5, net2 and Q, and RESET_B low fixes them all."

[cell.sg13g2_sdfrbpq_2]
kind = "sequential"
held = ["Q", "net2", "net4", "net5", "net6"]
why = "Db is the inverted scan mux of D and SCD (MP1 to MP4, MN1 to MN4), Dbb its inverse and Dbbb the NAND of Dbb and RESET_B, which feeds the master and slave of dfrbp, each latch's clocked feedback off while its transmission gate conducts. With RESET_B high, CLK high holds net6 and net4 with net5, net2 and Q following, CLK low holds net5, net2 and Q, and RESET_B low fixes them all."

[cell.sg13g2_sdfrbp_2]
kind = "sequential"
held = ["Q", "Q_N", "net1", "net2", "net4", "net5", "net6"]
why = "Db is the inverted scan mux of D and SCD (MP1 to MP4, MN1 to MN4), Dbb its inverse and Dbbb the NAND of Dbb and RESET_B, which feeds the master and slave of dfrbp, each latch's clocked feedback off while its transmission gate conducts. With RESET_B high, CLK high holds net6 and net4 with net5, net2, net1, Q and Q_N following, CLK low holds net5, net2, net1, Q and Q_N, and RESET_B low fixes them all."

[cell.sg13g2_sdfrbp_1]
kind = "sequential"
held = ["Q", "Q_N", "net1", "net2", "net4", "net5", "net6"]
why = "Db is the inverted scan mux of D and SCD (MP1 to MP4, MN1 to MN4), net13 its inverse and Dbb the NAND of net13 and RESET_B, which feeds the master and slave of dfrbp, each latch's clocked feedback off while its transmission gate conducts. With RESET_B high, CLK high holds net6 and net4 with net5, net2, net1, Q and Q_N following, CLK low holds net5, net2, net1, Q and Q_N, and RESET_B low fixes them all."

[cell.sg13g2_dfrbpq_2]
kind = "sequential"
held = ["Q", "net1", "net2", "net4", "net5", "net6"]
why = "The master takes Db, the NAND of D and RESET_B, through the transmission gate MN4 and MP4 into net6 with CLK low, and the slave takes net4 through MN9 and MP9 into net5 with CLK high, each latch's clocked feedback (MP6 and MN5 into net6, MP11 and MN10 into net5) being off while its gate conducts, so nothing fights. With RESET_B high, CLK high holds net6 and net4 with net5, net2, net1 and Q following, CLK low holds net5, net2, net1 and Q, and RESET_B low fixes them all."

[cell.sg13g2_dfrbpq_1]
kind = "sequential"
held = ["Q", "net1", "net2", "net4", "net5", "net6"]
why = "The master takes Db, the NAND of D and RESET_B, through the transmission gate MN4 and MP4 into net6 with CLK low, and the slave takes net4 through MN9 and MP9 into net5 with CLK high, each latch's clocked feedback (MP6 and MN5 into net6, MP11 and MN10 into net5) being off while its gate conducts, so nothing fights. With RESET_B high, CLK high holds net6 and net4 with net5, net2, net1 and Q following, CLK low holds net5, net2, net1 and Q, and RESET_B low fixes them all."

[cell.sg13g2_fill_1]
kind = "no_device"
why = "The cell has no devices, so the rule reads it clean with no gate-feeding node."

[cell.sg13g2_fill_2]
kind = "no_device"
why = "The cell has no devices, so the rule reads it clean with no gate-feeding node."

[cell.sg13g2_fill_4]
kind = "no_device"
why = "The cell has no devices, so the rule reads it clean with no gate-feeding node."

[cell.sg13g2_fill_8]
kind = "no_device"
why = "The cell has no devices, so the rule reads it clean with no gate-feeding node."
