/* nand3_1 at ss_n40C_1v60: written by tcl/char.tcl from ngspice runs on nand3_1.rc.spice (nand3_1); do not edit. */
library ("dulab_nand3_1__ss_n40C_1v60") {
    define(switching_power_split_model,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    /* Every cell and pin here states its own leakage and capacitance: the defaults below apply to none. */
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    /* Resizers may swap cells of one cell_footprint in place (the kit's mode). */
    in_place_swap_mode : "match_footprint";
    /* Output internal power excludes the load's C*V^2/2, which tools add as switching power. */
    switching_power_split_model : "true";
    default_operating_conditions : "ss_n40C_1v60";
    operating_conditions ("ss_n40C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : -40.0000000000;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000000;
    nom_temperature : -40.0000000000;
    nom_voltage : 1.6000000000;
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0000000000;
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("nand3_1") {
        leakage_power () {
            value : 5.238864e-09;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 7.601680e-09;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 7.738688e-09;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 9.035760e-08;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 1.177762e-08;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 6.625040e-08;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 6.790491e-08;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 1.184877e-03;
            when : "A&B&C";
        }
        area : 6.2560000000;
        cell_footprint : "dulab__nand3";
        cell_leakage_power : 1.481417e-04;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0024939813;
            rise_capacitance : 0.0024953250;
            fall_capacitance : 0.0024926375;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0019386560, -0.0019284480, -0.0019199360, -0.0019091680, -0.0018877280, -0.0018554720, -0.0018163840");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0029949440, 0.0030114400, 0.0030140160, 0.0030152800, 0.0030147360, 0.0030136160, 0.0030123200");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0023848437;
            rise_capacitance : 0.0023960187;
            fall_capacitance : 0.0023736687;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0025101120, -0.0025035680, -0.0025000800, -0.0025001280, -0.0024996640, -0.0024995360, -0.0024992160");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0024761920, 0.0024923200, 0.0024952320, 0.0024973120, 0.0024978400, 0.0024980960, 0.0024981920");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0022642875;
            rise_capacitance : 0.0022758687;
            fall_capacitance : 0.0022527062;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0024765120, -0.0024680640, -0.0024638400, -0.0024630720, -0.0024627680, -0.0024627200, -0.0024623840");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0024364320, 0.0024545440, 0.0024580320, 0.0024604480, 0.0024609600, 0.0024616160, 0.0024617760");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A & B & C)";
            max_capacitance : 0.0690391308;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0076676160, 0.0088543072, 0.0120839232, 0.0209104000, 0.0453009600, 0.1132725120, 0.3019513600", \
                        "0.0075188320, 0.0087301472, 0.0120116032, 0.0209148800, 0.0454001600, 0.1132133120, 0.3020169600", \
                        "0.0072880320, 0.0084988992, 0.0118061632, 0.0207934400, 0.0453806400, 0.1133285120, 0.3018537600", \
                        "0.0070959520, 0.0082774592, 0.0115434432, 0.0205364800, 0.0452238400, 0.1133061120, 0.3020345600", \
                        "0.0069880160, 0.0081502592, 0.0113672832, 0.0202776000, 0.0449444800, 0.1131445120, 0.3020729600", \
                        "0.0069243680, 0.0080780192, 0.0112751232, 0.0201328000, 0.0446950400, 0.1128581120, 0.3019257600", \
                        "0.0068935520, 0.0080404672, 0.0112242432, 0.0200566400, 0.0445691200, 0.1126165120, 0.3016457600");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0011325120, 0.0000072032, -0.0031400128, -0.0119282240, -0.0363278240, -0.1043042720, -0.2930480640", \
                        "0.0010720160, -0.0000408128, -0.0031705088, -0.0119367360, -0.0363627040, -0.1042632000, -0.2930818880", \
                        "0.0009339488, -0.0001615008, -0.0032561568, -0.0119824160, -0.0363843680, -0.1043002720, -0.2930842080", \
                        "0.0007443328, -0.0003469856, -0.0034194400, -0.0120906560, -0.0364374400, -0.1043243680, -0.2931141280", \
                        "0.0005878752, -0.0005185728, -0.0036107088, -0.0122729248, -0.0365568160, -0.1043799040, -0.2931382400", \
                        "0.0004861280, -0.0006317680, -0.0037497184, -0.0124540192, -0.0367450320, -0.1045040480, -0.2931963680", \
                        "0.0004294640, -0.0006970720, -0.0038335008, -0.0125719504, -0.0369167936, -0.1046936064, -0.2933224800");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0708296000, 0.0848681000, 0.1229260000, 0.2268640000, 0.5139590000, 1.3116200000, 3.5293800000", \
                        "0.0801390000, 0.0944344000, 0.1330540000, 0.2377250000, 0.5254250000, 1.3224800000, 3.5388500000", \
                        "0.1086240000, 0.1228770000, 0.1617490000, 0.2672710000, 0.5560130000, 1.3541600000, 3.5687300000", \
                        "0.1939410000, 0.2078000000, 0.2461020000, 0.3515910000, 0.6413640000, 1.4409300000, 3.6576800000", \
                        "0.4107370000, 0.4342570000, 0.4864840000, 0.5945180000, 0.8837080000, 1.6843700000, 3.9032400000", \
                        "0.9064860000, 0.9530270000, 1.0545900000, 1.2456800000, 1.5734600000, 2.3726400000, 4.5925300000", \
                        "2.0590500000, 2.1563200000, 2.3641700000, 2.7432500000, 3.3591700000, 4.3209000000, 6.5373100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0478645000, 0.0574228000, 0.0836901000, 0.1560560000, 0.3564650000, 0.9135150000, 2.4635900000", \
                        "0.0549213000, 0.0645864000, 0.0910346000, 0.1636130000, 0.3642830000, 0.9210060000, 2.4686400000", \
                        "0.0756195000, 0.0852684000, 0.1119000000, 0.1848030000, 0.3858200000, 0.9432240000, 2.4905300000", \
                        "0.1265070000, 0.1400600000, 0.1715770000, 0.2446840000, 0.4459550000, 1.0037900000, 2.5527700000", \
                        "0.2131600000, 0.2371290000, 0.2918220000, 0.4024780000, 0.6163380000, 1.1737700000, 2.7232400000", \
                        "0.3460110000, 0.3911120000, 0.4917720000, 0.6884000000, 1.0380900000, 1.6559600000, 3.2029000000", \
                        "0.4885500000, 0.5796730000, 0.7779650000, 1.1498300000, 1.7790600000, 2.8116700000, 4.5638600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0666948000, 0.0848604000, 0.1353750000, 0.2758030000, 0.6661670000, 1.7510600000, 4.7662100000", \
                        "0.0666917000, 0.0848612000, 0.1353760000, 0.2758070000, 0.6661670000, 1.7510600000, 4.7662200000", \
                        "0.0666973000, 0.0848623000, 0.1353830000, 0.2758090000, 0.6661640000, 1.7510600000, 4.7662200000", \
                        "0.0729528000, 0.0883704000, 0.1355110000, 0.2758210000, 0.6661680000, 1.7510700000, 4.7662200000", \
                        "0.1295450000, 0.1425700000, 0.1742110000, 0.2860780000, 0.6661790000, 1.7510600000, 4.7662200000", \
                        "0.2663400000, 0.2878340000, 0.3371740000, 0.4376890000, 0.7160420000, 1.7510900000, 4.7662300000", \
                        "0.5886640000, 0.6234900000, 0.7046700000, 0.8706280000, 1.1767900000, 1.9207600000, 4.7663000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0481784000, 0.0605365000, 0.0946623000, 0.1889320000, 0.4503740000, 1.1766800000, 3.1951300000", \
                        "0.0480225000, 0.0604254000, 0.0946298000, 0.1889300000, 0.4503740000, 1.1766900000, 3.1951500000", \
                        "0.0484849000, 0.0601593000, 0.0941987000, 0.1889170000, 0.4503730000, 1.1766900000, 3.1951300000", \
                        "0.0703157000, 0.0808834000, 0.1071970000, 0.1907710000, 0.4503830000, 1.1766900000, 3.1951200000", \
                        "0.1275990000, 0.1422140000, 0.1767840000, 0.2539920000, 0.4665220000, 1.1766900000, 3.1951400000", \
                        "0.2579580000, 0.2811650000, 0.3344940000, 0.4455100000, 0.6682920000, 1.2384100000, 3.1952100000", \
                        "0.5676470000, 0.6058460000, 0.6916920000, 0.8662170000, 1.1980100000, 1.8296800000, 3.3910800000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0099699680, 0.0111193952, 0.0143032832, 0.0231067200, 0.0475068800, 0.1154853120, 0.3042361600", \
                        "0.0098656800, 0.0110301792, 0.0142415232, 0.0230860800, 0.0475577600, 0.1153973120, 0.3042057600", \
                        "0.0096742880, 0.0108510912, 0.0140917632, 0.0229953600, 0.0475347200, 0.1154805120, 0.3040329600", \
                        "0.0094951520, 0.0106611552, 0.0138922432, 0.0228179200, 0.0474283200, 0.1154741120, 0.3042105600", \
                        "0.0094045440, 0.0105578272, 0.0137602432, 0.0226396800, 0.0472451200, 0.1153765120, 0.3042729600", \
                        "0.0093699840, 0.0105186432, 0.0137068032, 0.0225494400, 0.0470868800, 0.1151941120, 0.3041945600", \
                        "0.0093710560, 0.0105157792, 0.0136948032, 0.0225200000, 0.0470206400, 0.1150453120, 0.3040233600");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0011835360, 0.0000537472, -0.0030996288, -0.0118956960, -0.0362889760, -0.1042685600, -0.2930058240", \
                        "0.0011437440, 0.0000211232, -0.0031196608, -0.0118934560, -0.0363207360, -0.1042121920, -0.2930292000", \
                        "0.0010353280, -0.0000721728, -0.0031861888, -0.0119308000, -0.0363432960, -0.1042627520, -0.2930424320", \
                        "0.0008835984, -0.0002195056, -0.0033137248, -0.0120146240, -0.0363845120, -0.1042824960, -0.2930762080", \
                        "0.0007577616, -0.0003564608, -0.0034655264, -0.0121576256, -0.0364776640, -0.1043264320, -0.2930967200", \
                        "0.0006748832, -0.0004475104, -0.0035762896, -0.0123009696, -0.0366255824, -0.1044235680, -0.2931426560", \
                        "0.0006177040, -0.0005089248, -0.0036486592, -0.0123971248, -0.0367624256, -0.1045730512, -0.2932416480");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0931139000, 0.1071620000, 0.1456000000, 0.2509710000, 0.5416590000, 1.3482000000, 3.5902500000", \
                        "0.1028370000, 0.1170550000, 0.1558020000, 0.2615440000, 0.5526420000, 1.3586900000, 3.5986500000", \
                        "0.1315780000, 0.1459070000, 0.1849810000, 0.2913510000, 0.5831760000, 1.3901100000, 3.6285400000", \
                        "0.2166190000, 0.2308150000, 0.2697460000, 0.3763260000, 0.6689430000, 1.4769800000, 3.7174500000", \
                        "0.4487800000, 0.4681040000, 0.5134520000, 0.6196370000, 0.9119870000, 1.7208500000, 3.9631000000", \
                        "0.9838010000, 1.0210700000, 1.1075900000, 1.2823000000, 1.6018100000, 2.4095200000, 4.6525500000", \
                        "2.2234900000, 2.2991600000, 2.4727200000, 2.8152200000, 3.4050100000, 4.3569900000, 6.5968500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0607109000, 0.0702555000, 0.0964764000, 0.1688020000, 0.3692320000, 0.9264110000, 2.4765600000", \
                        "0.0686792000, 0.0783083000, 0.1046700000, 0.1771600000, 0.3777930000, 0.9344590000, 2.4821800000", \
                        "0.0892048000, 0.0989595000, 0.1255440000, 0.1983120000, 0.3992810000, 0.9568110000, 2.5043400000", \
                        "0.1397330000, 0.1516180000, 0.1813870000, 0.2551560000, 0.4566110000, 1.0145900000, 2.5640000000", \
                        "0.2398060000, 0.2596980000, 0.3062150000, 0.4046610000, 0.6170330000, 1.1762700000, 2.7265900000", \
                        "0.4123680000, 0.4502620000, 0.5366210000, 0.7090270000, 1.0221100000, 1.6289000000, 3.1827700000", \
                        "0.6602740000, 0.7389720000, 0.9134560000, 1.2463400000, 1.8129500000, 2.7456400000, 4.4582700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0824119000, 0.1008790000, 0.1521300000, 0.2944220000, 0.6895020000, 1.7866600000, 4.8347900000", \
                        "0.0824078000, 0.1008740000, 0.1521290000, 0.2944200000, 0.6895040000, 1.7866700000, 4.8348000000", \
                        "0.0824061000, 0.1008760000, 0.1521330000, 0.2944240000, 0.6895060000, 1.7866700000, 4.8347900000", \
                        "0.0838963000, 0.1013560000, 0.1521150000, 0.2944310000, 0.6895120000, 1.7866600000, 4.8348000000", \
                        "0.1300970000, 0.1433540000, 0.1795440000, 0.3007310000, 0.6895140000, 1.7866700000, 4.8348100000", \
                        "0.2608260000, 0.2836180000, 0.3351440000, 0.4388150000, 0.7325380000, 1.7867100000, 4.8348200000", \
                        "0.5611050000, 0.6014120000, 0.6913020000, 0.8664610000, 1.1802900000, 1.9465500000, 4.8348900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0487314000, 0.0609069000, 0.0947836000, 0.1889320000, 0.4503710000, 1.1766800000, 3.1951400000", \
                        "0.0487255000, 0.0608995000, 0.0947812000, 0.1889370000, 0.4503750000, 1.1766800000, 3.1951100000", \
                        "0.0489293000, 0.0609910000, 0.0948071000, 0.1889410000, 0.4503780000, 1.1766800000, 3.1951400000", \
                        "0.0618827000, 0.0726575000, 0.1019640000, 0.1904360000, 0.4503830000, 1.1766900000, 3.1951500000", \
                        "0.1055380000, 0.1186160000, 0.1509090000, 0.2303320000, 0.4606520000, 1.1767100000, 3.1951300000", \
                        "0.2091800000, 0.2293650000, 0.2765740000, 0.3772570000, 0.5974090000, 1.2157600000, 3.1951700000", \
                        "0.4549980000, 0.4878970000, 0.5634890000, 0.7182540000, 1.0150600000, 1.6282100000, 3.3197500000");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0118303200, 0.0129758592, 0.0161640832, 0.0249801600, 0.0493947200, 0.1173925120, 0.3062105600", \
                        "0.0117586880, 0.0129093472, 0.0161042432, 0.0249403200, 0.0494201600, 0.1172885120, 0.3061017600", \
                        "0.0116553120, 0.0128138912, 0.0160189632, 0.0248862400, 0.0494035200, 0.1173605120, 0.3059337600", \
                        "0.0115605280, 0.0127157952, 0.0159207232, 0.0247961600, 0.0493532800, 0.1173765120, 0.3061193600", \
                        "0.0115257600, 0.0126748192, 0.0158664832, 0.0247209600, 0.0492728000, 0.1173429120, 0.3062137600", \
                        "0.0115412800, 0.0126872352, 0.0158700032, 0.0247008000, 0.0492158400, 0.1172693120, 0.3062057600", \
                        "0.0115886720, 0.0127317792, 0.0159074432, 0.0247267200, 0.0492172800, 0.1172197120, 0.3061433600");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0011194560, -0.0000115168, -0.0031664128, -0.0119606400, -0.0363461920, -0.1043280320, -0.2930612480", \
                        "0.0010810400, -0.0000421248, -0.0031854208, -0.0119607040, -0.0363859680, -0.1042709120, -0.2930818240", \
                        "0.0009806560, -0.0001293888, -0.0032474208, -0.0119955520, -0.0364102880, -0.1043293760, -0.2931046720", \
                        "0.0008399008, -0.0002659008, -0.0033655360, -0.0120735680, -0.0364485920, -0.1043488320, -0.2931422240", \
                        "0.0007222512, -0.0003938032, -0.0035069728, -0.0122065648, -0.0365353920, -0.1043901600, -0.2931632960", \
                        "0.0006450656, -0.0004791680, -0.0036100960, -0.0123399424, -0.0366732352, -0.1044809280, -0.2932064000", \
                        "0.0005912960, -0.0005369920, -0.0036782496, -0.0124297936, -0.0368005504, -0.1046202512, -0.2932988960");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.1042480000, 0.1183850000, 0.1567680000, 0.2607910000, 0.5455180000, 1.3334800000, 3.5229600000", \
                        "0.1143260000, 0.1285280000, 0.1670150000, 0.2711780000, 0.5562720000, 1.3438900000, 3.5305000000", \
                        "0.1439980000, 0.1582740000, 0.1969070000, 0.3014060000, 0.5869130000, 1.3752400000, 3.5605900000", \
                        "0.2298490000, 0.2441040000, 0.2827550000, 0.3873930000, 0.6733910000, 1.4624600000, 3.6497200000", \
                        "0.4694430000, 0.4867110000, 0.5279860000, 0.6319580000, 0.9178260000, 1.7074000000, 3.8960700000", \
                        "1.0292400000, 1.0618900000, 1.1395900000, 1.3019200000, 1.6095400000, 2.3982300000, 4.5873500000", \
                        "2.3242700000, 2.3892500000, 2.5430500000, 2.8592400000, 3.4226800000, 4.3495600000, 6.5358200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0664286000, 0.0759751000, 0.1022020000, 0.1745560000, 0.3749930000, 0.9321700000, 2.4824300000", \
                        "0.0745300000, 0.0841516000, 0.1105010000, 0.1829930000, 0.3836460000, 0.9402180000, 2.4878500000", \
                        "0.0942316000, 0.1039740000, 0.1305320000, 0.2032800000, 0.4042720000, 0.9618960000, 2.5090900000", \
                        "0.1408850000, 0.1518910000, 0.1804530000, 0.2538990000, 0.4552210000, 1.0132200000, 2.5629900000", \
                        "0.2382290000, 0.2543350000, 0.2932270000, 0.3826450000, 0.5928110000, 1.1515000000, 2.7017100000", \
                        "0.4163170000, 0.4470320000, 0.5179700000, 0.6621360000, 0.9395420000, 1.5384800000, 3.0907400000", \
                        "0.6884790000, 0.7543040000, 0.9017720000, 1.1855100000, 1.6696300000, 2.4932500000, 4.1811500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0935109000, 0.1116150000, 0.1617520000, 0.3008470000, 0.6873830000, 1.7608900000, 4.7425800000", \
                        "0.0935156000, 0.1116140000, 0.1617460000, 0.3008480000, 0.6873840000, 1.7608900000, 4.7426000000", \
                        "0.0934946000, 0.1116000000, 0.1617230000, 0.3008520000, 0.6873860000, 1.7608900000, 4.7425800000", \
                        "0.0931784000, 0.1111000000, 0.1616290000, 0.3008330000, 0.6873890000, 1.7608800000, 4.7425800000", \
                        "0.1311210000, 0.1440160000, 0.1825150000, 0.3051460000, 0.6873840000, 1.7609000000, 4.7425900000", \
                        "0.2579870000, 0.2802740000, 0.3311720000, 0.4340170000, 0.7276280000, 1.7609000000, 4.7426200000", \
                        "0.5458840000, 0.5865480000, 0.6775670000, 0.8544070000, 1.1676500000, 1.9212400000, 4.7427100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0488292000, 0.0609579000, 0.0948001000, 0.1889360000, 0.4503750000, 1.1766800000, 3.1951100000", \
                        "0.0488250000, 0.0609697000, 0.0947998000, 0.1889350000, 0.4503710000, 1.1766900000, 3.1951400000", \
                        "0.0490094000, 0.0610713000, 0.0948377000, 0.1889450000, 0.4503770000, 1.1766900000, 3.1951200000", \
                        "0.0568045000, 0.0681529000, 0.0994158000, 0.1900390000, 0.4503730000, 1.1767000000, 3.1951500000", \
                        "0.0877187000, 0.1000070000, 0.1322690000, 0.2176770000, 0.4592580000, 1.1767100000, 3.1951400000", \
                        "0.1761130000, 0.1933260000, 0.2342340000, 0.3267530000, 0.5568020000, 1.2116800000, 3.1951900000", \
                        "0.3993000000, 0.4270550000, 0.4912430000, 0.6227150000, 0.8848600000, 1.5103800000, 3.3074800000");
                }
            }
        }
    }
}
