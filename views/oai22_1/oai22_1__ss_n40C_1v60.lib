/* oai22_1 at ss_n40C_1v60: written by tcl/char.tcl from ngspice runs on oai22_1.rc.spice (oai22_1); do not edit. */
library ("dulab_oai22_1__ss_n40C_1v60") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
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
    cell ("oai22_1") {
        leakage_power () {
            value : 0.0000028422;
            when : "!A1&!A2&!B1&!B2";
        }
        leakage_power () {
            value : 0.0000085265;
            when : "!A1&!A2&!B1&B2";
        }
        leakage_power () {
            value : 0.0000085265;
            when : "!A1&!A2&B1&!B2";
        }
        leakage_power () {
            value : 0.0000085265;
            when : "!A1&!A2&B1&B2";
        }
        leakage_power () {
            value : 0.0000142108;
            when : "!A1&A2&!B1&!B2";
        }
        leakage_power () {
            value : 0.0000028422;
            when : "!A1&A2&!B1&B2";
        }
        leakage_power () {
            value : 0.0000028422;
            when : "!A1&A2&B1&!B2";
        }
        leakage_power () {
            value : 0.0000028422;
            when : "!A1&A2&B1&B2";
        }
        leakage_power () {
            value : 0.0000142108;
            when : "A1&!A2&!B1&!B2";
        }
        leakage_power () {
            value : 0.0000028422;
            when : "A1&!A2&!B1&B2";
        }
        leakage_power () {
            value : 0.0000028422;
            when : "A1&!A2&B1&!B2";
        }
        leakage_power () {
            value : 0.0000028422;
            when : "A1&!A2&B1&B2";
        }
        leakage_power () {
            value : 0.0000142108;
            when : "A1&A2&!B1&!B2";
        }
        leakage_power () {
            value : 0.0000028422;
            when : "A1&A2&!B1&B2";
        }
        leakage_power () {
            value : 0.0000028422;
            when : "A1&A2&B1&!B2";
        }
        leakage_power () {
            value : 0.0000028422;
            when : "A1&A2&B1&B2";
        }
        area : 7.5072000000;
        cell_leakage_power : 0.0000060396;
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
        pin ("A1") {
            direction : "input";
            capacitance : 0.0023672781;
            rise_capacitance : 0.0023685937;
            fall_capacitance : 0.0023659625;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0010211632, 0.0010441920, 0.0010639120, 0.0010974448, 0.0011587440, 0.0012488160, 0.0013547552");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0022529440, 0.0022717760, 0.0022762080, 0.0022764800, 0.0022736160, 0.0022701440, 0.0022673760");
                }
            }
            max_transition : 5.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0024732094;
            rise_capacitance : 0.0024739062;
            fall_capacitance : 0.0024725125;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0010608480, 0.0010683424, 0.0010830640, 0.0011140176, 0.0011738512, 0.0012620896, 0.0013670576");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0022635200, 0.0022650720, 0.0022648480, 0.0022628000, 0.0022598080, 0.0022569120, 0.0022541280");
                }
            }
            max_transition : 5.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0021925062;
            rise_capacitance : 0.0022035812;
            fall_capacitance : 0.0021814312;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0017560320, -0.0017405280, -0.0017352640, -0.0017340960, -0.0017332800, -0.0017328640, -0.0017323360");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0017038880, 0.0017221280, 0.0017272000, 0.0017296640, 0.0017303200, 0.0017305120, 0.0017309920");
                }
            }
            max_transition : 5.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B2") {
            direction : "input";
            capacitance : 0.0023169094;
            rise_capacitance : 0.0023275000;
            fall_capacitance : 0.0023063188;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0017194560, -0.0017176160, -0.0017166080, -0.0017170400, -0.0017166560, -0.0017167360, -0.0017174560");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0017128640, 0.0017149440, 0.0017155520, 0.0017150880, 0.0017142880, 0.0017145760, 0.0017151840");
                }
            }
            max_transition : 5.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 | A2) & (B1 | B2))";
            max_capacitance : 0.1091100000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0134004640, 0.0143718976, 0.0167188800, 0.0223860480, 0.0361552640, 0.0697850240, 0.1517616000", \
                        "0.0132846400, 0.0142711616, 0.0166507200, 0.0223737280, 0.0362203840, 0.0698693440, 0.1517648000", \
                        "0.0131244960, 0.0141035936, 0.0164843200, 0.0222458880, 0.0361683840, 0.0699261440, 0.1520256000", \
                        "0.0130368800, 0.0139950176, 0.0163388800, 0.0220654080, 0.0360133440, 0.0699083840, 0.1522848000", \
                        "0.0130442560, 0.0139902976, 0.0163065600, 0.0219750080, 0.0358493440, 0.0697853440, 0.1525184000", \
                        "0.0131117760, 0.0140518976, 0.0163553600, 0.0219932480, 0.0358045440, 0.0696527040, 0.1525824000", \
                        "0.0132030720, 0.0141405376, 0.0164372800, 0.0220617280, 0.0358437440, 0.0696279040, 0.1524832000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("-0.0013622512, -0.0022941776, -0.0045804400, -0.0101827232, -0.0239308976, -0.0577021792, -0.1404442448", \
                        "-0.0014027168, -0.0023318352, -0.0046130704, -0.0102129504, -0.0239582512, -0.0576858256, -0.1403785936", \
                        "-0.0014756624, -0.0024009120, -0.0046749344, -0.0102653440, -0.0240010992, -0.0577206528, -0.1404601344", \
                        "-0.0015870448, -0.0025061184, -0.0047678208, -0.0103379840, -0.0240507984, -0.0577512560, -0.1404831504", \
                        "-0.0017408528, -0.0026571248, -0.0049107696, -0.0104598832, -0.0241368464, -0.0578010368, -0.1405080832", \
                        "-0.0018772176, -0.0027976848, -0.0050576256, -0.0106122064, -0.0242761472, -0.0578996352, -0.1405622944", \
                        "-0.0019626384, -0.0028864592, -0.0051550160, -0.0107265664, -0.0244141520, -0.0580435856, -0.1406705040");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1496580000, 0.1741380000, 0.2331210000, 0.3757010000, 0.7230420000, 1.5732200000, 3.6588000000", \
                        "0.1576180000, 0.1824380000, 0.2422180000, 0.3860150000, 0.7345160000, 1.5856300000, 3.6712700000", \
                        "0.1846170000, 0.2092470000, 0.2690760000, 0.4138020000, 0.7639860000, 1.6167800000, 3.7036700000", \
                        "0.2648430000, 0.2890070000, 0.3480090000, 0.4919930000, 0.8428120000, 1.6976000000, 3.7868000000", \
                        "0.4837440000, 0.5105930000, 0.5705960000, 0.7134990000, 1.0628700000, 1.9176400000, 4.0087000000", \
                        "1.0187200000, 1.0605100000, 1.1493400000, 1.3279100000, 1.6882200000, 2.5421000000, 4.6329300000", \
                        "2.2858100000, 2.3679000000, 2.5345600000, 2.8381600000, 3.3610700000, 4.3041500000, 6.3980600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0481343000, 0.0543614000, 0.0690862000, 0.1037760000, 0.1864920000, 0.3869950000, 0.8776450000", \
                        "0.0558275000, 0.0620655000, 0.0768117000, 0.1115500000, 0.1943890000, 0.3949930000, 0.8845910000", \
                        "0.0782634000, 0.0843901000, 0.0990632000, 0.1338280000, 0.2167560000, 0.4176140000, 0.9080200000", \
                        "0.1363650000, 0.1444090000, 0.1619280000, 0.1974400000, 0.2800550000, 0.4809680000, 0.9717930000", \
                        "0.2396980000, 0.2537810000, 0.2843130000, 0.3450360000, 0.4555300000, 0.6600410000, 1.1505100000", \
                        "0.4106190000, 0.4366520000, 0.4927390000, 0.6027990000, 0.7984960000, 1.1227800000, 1.6563700000", \
                        "0.6464860000, 0.6980970000, 0.8082780000, 1.0200600000, 1.3851700000, 1.9689100000, 2.8742400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1364120000, 0.1676910000, 0.2444190000, 0.4322060000, 0.8881860000, 1.9921800000, 4.6923100000", \
                        "0.1364390000, 0.1677240000, 0.2444470000, 0.4322410000, 0.8882350000, 1.9922100000, 4.6923300000", \
                        "0.1365040000, 0.1677980000, 0.2445230000, 0.4323310000, 0.8883640000, 1.9922900000, 4.6923700000", \
                        "0.1367620000, 0.1679890000, 0.2446970000, 0.4325410000, 0.8886700000, 1.9925100000, 4.6924700000", \
                        "0.1581400000, 0.1850850000, 0.2542960000, 0.4337210000, 0.8892980000, 1.9930900000, 4.6927100000", \
                        "0.2563040000, 0.2847470000, 0.3511160000, 0.5031740000, 0.9100380000, 1.9940700000, 4.6932400000", \
                        "0.5290530000, 0.5633980000, 0.6416260000, 0.8106090000, 1.1802900000, 2.0997600000, 4.6942600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0423652000, 0.0496143000, 0.0672824000, 0.1105070000, 0.2167420000, 0.4780120000, 1.1194400000", \
                        "0.0422392000, 0.0495238000, 0.0672424000, 0.1104910000, 0.2167450000, 0.4780280000, 1.1194600000", \
                        "0.0411061000, 0.0483441000, 0.0662878000, 0.1103470000, 0.2167440000, 0.4780190000, 1.1194600000", \
                        "0.0575838000, 0.0644284000, 0.0792361000, 0.1159690000, 0.2165410000, 0.4780410000, 1.1194800000", \
                        "0.1022200000, 0.1131900000, 0.1363500000, 0.1811850000, 0.2652540000, 0.4880470000, 1.1195000000", \
                        "0.2010230000, 0.2205470000, 0.2606320000, 0.3346560000, 0.4616090000, 0.6787870000, 1.1809800000", \
                        "0.4339740000, 0.4708880000, 0.5442360000, 0.6738010000, 0.8840690000, 1.2211000000, 1.7809600000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0112324480, 0.0122119136, 0.0145662400, 0.0202406080, 0.0340328640, 0.0676656640, 0.1496976000", \
                        "0.0110665600, 0.0120618656, 0.0144536000, 0.0201857280, 0.0340331840, 0.0676981440, 0.1497312000", \
                        "0.0108643360, 0.0118485536, 0.0142401600, 0.0200132480, 0.0339391040, 0.0676962240, 0.1498224000", \
                        "0.0107339680, 0.0116959296, 0.0140457600, 0.0197793280, 0.0337328640, 0.0676239040, 0.1499792000", \
                        "0.0106873440, 0.0116365216, 0.0139572800, 0.0196308480, 0.0335101440, 0.0674459840, 0.1501712000", \
                        "0.0106912000, 0.0116335616, 0.0139392000, 0.0195828480, 0.0333995840, 0.0672498240, 0.1501776000", \
                        "0.0107275360, 0.0116646336, 0.0139606400, 0.0195878080, 0.0333727040, 0.0671611840, 0.1500192000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("-0.0011941664, -0.0021166320, -0.0043886576, -0.0099824928, -0.0237306208, -0.0574355408, -0.1401393456", \
                        "-0.0011962144, -0.0021120000, -0.0043724640, -0.0099509184, -0.0236830144, -0.0574118928, -0.1401898336", \
                        "-0.0012555376, -0.0021620944, -0.0044051776, -0.0099584000, -0.0236627824, -0.0573641808, -0.1401018304", \
                        "-0.0014228480, -0.0023198768, -0.0045400464, -0.0100520432, -0.0237095840, -0.0573739200, -0.1400869968", \
                        "-0.0016567408, -0.0025569408, -0.0047752976, -0.0102610976, -0.0238556672, -0.0574510400, -0.1401174240", \
                        "-0.0018323664, -0.0027452080, -0.0049884352, -0.0105070016, -0.0241016352, -0.0576313760, -0.1402155040", \
                        "-0.0019241280, -0.0028452656, -0.0051067024, -0.0106634192, -0.0243202736, -0.0578863968, -0.1404169200");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1312690000, 0.1559610000, 0.2151860000, 0.3578540000, 0.7050320000, 1.5549600000, 3.6403200000", \
                        "0.1368860000, 0.1619440000, 0.2220670000, 0.3661550000, 0.7146580000, 1.5655000000, 3.6506200000", \
                        "0.1603980000, 0.1851980000, 0.2453260000, 0.3904310000, 0.7408270000, 1.5934400000, 3.6797700000", \
                        "0.2384520000, 0.2626930000, 0.3218350000, 0.4660360000, 0.8170960000, 1.6718700000, 3.7605400000", \
                        "0.4608620000, 0.4896200000, 0.5499710000, 0.6923770000, 1.0415000000, 1.8962100000, 3.9870800000", \
                        "0.9713210000, 1.0240400000, 1.1315100000, 1.3296600000, 1.6886400000, 2.5399700000, 4.6297100000", \
                        "2.1328400000, 2.2361200000, 2.4422300000, 2.8099600000, 3.4121600000, 4.3722000000, 6.4547300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0403066000, 0.0463767000, 0.0607805000, 0.0949614000, 0.1770760000, 0.3770260000, 0.8671540000", \
                        "0.0483864000, 0.0544827000, 0.0689553000, 0.1032510000, 0.1855330000, 0.3855670000, 0.8746520000", \
                        "0.0713629000, 0.0772144000, 0.0915160000, 0.1258660000, 0.2083360000, 0.4087060000, 0.8986060000", \
                        "0.1245660000, 0.1334570000, 0.1524320000, 0.1895810000, 0.2716970000, 0.4722140000, 0.9625980000", \
                        "0.2156610000, 0.2315560000, 0.2653050000, 0.3303850000, 0.4452140000, 0.6511760000, 1.1412900000", \
                        "0.3616160000, 0.3915710000, 0.4544830000, 0.5736840000, 0.7785350000, 1.1099100000, 1.6469700000", \
                        "0.5428280000, 0.6036880000, 0.7294930000, 0.9613870000, 1.3457000000, 1.9440100000, 2.8588800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1364000000, 0.1676870000, 0.2444110000, 0.4322000000, 0.8882110000, 1.9922600000, 4.6923300000", \
                        "0.1364260000, 0.1677120000, 0.2444350000, 0.4322360000, 0.8882540000, 1.9922900000, 4.6923400000", \
                        "0.1364840000, 0.1677850000, 0.2445160000, 0.4323240000, 0.8883720000, 1.9923700000, 4.6923800000", \
                        "0.1362850000, 0.1675630000, 0.2446800000, 0.4325340000, 0.8886670000, 1.9925800000, 4.6924800000", \
                        "0.1784290000, 0.2005170000, 0.2619030000, 0.4342200000, 0.8892920000, 1.9931000000, 4.6927200000", \
                        "0.3401880000, 0.3667170000, 0.4254400000, 0.5498850000, 0.9199900000, 1.9940700000, 4.6932700000", \
                        "0.7412950000, 0.7736470000, 0.8521770000, 1.0218800000, 1.3502200000, 2.1518000000, 4.6943100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0369357000, 0.0441634000, 0.0618838000, 0.1052540000, 0.2116410000, 0.4729340000, 1.1141600000", \
                        "0.0366866000, 0.0440206000, 0.0618104000, 0.1052370000, 0.2116500000, 0.4729320000, 1.1141800000", \
                        "0.0368494000, 0.0436611000, 0.0609609000, 0.1049990000, 0.2116450000, 0.4729420000, 1.1141600000", \
                        "0.0564641000, 0.0633153000, 0.0782464000, 0.1130690000, 0.2117650000, 0.4729370000, 1.1141800000", \
                        "0.1041680000, 0.1151530000, 0.1380340000, 0.1822900000, 0.2649590000, 0.4843470000, 1.1142100000", \
                        "0.2113650000, 0.2306990000, 0.2697990000, 0.3415570000, 0.4654580000, 0.6800990000, 1.1780300000", \
                        "0.4680720000, 0.5037110000, 0.5736560000, 0.6959570000, 0.8974230000, 1.2273900000, 1.7830200000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0167280000, 0.0176672576, 0.0199710400, 0.0256026880, 0.0393648640, 0.0730242240, 0.1550336000", \
                        "0.0166641600, 0.0176090176, 0.0199220800, 0.0255724480, 0.0393776640, 0.0730304640, 0.1549344000", \
                        "0.0165726400, 0.0175206976, 0.0198406400, 0.0255100480, 0.0393493440, 0.0730759040, 0.1551808000", \
                        "0.0165180800, 0.0174614976, 0.0197742400, 0.0254382080, 0.0392915840, 0.0731088640, 0.1554576000", \
                        "0.0165457600, 0.0174842176, 0.0197862400, 0.0254290880, 0.0392519040, 0.0730991040, 0.1557584000", \
                        "0.0166478400, 0.0175835776, 0.0198763200, 0.0255007680, 0.0392891840, 0.0730963840, 0.1559488000", \
                        "0.0167795200, 0.0177133376, 0.0200032000, 0.0256196480, 0.0393903040, 0.0731584640, 0.1559808000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("-0.0013288464, -0.0022611408, -0.0045471152, -0.0101495888, -0.0238992032, -0.0576712496, -0.1404200784", \
                        "-0.0013646592, -0.0022946416, -0.0045770736, -0.0101784624, -0.0239250912, -0.0576541824, -0.1403505392", \
                        "-0.0014231072, -0.0023506912, -0.0046285184, -0.0102238944, -0.0239637616, -0.0576861984, -0.1404278944", \
                        "-0.0015033344, -0.0024266384, -0.0046962688, -0.0102779056, -0.0240020704, -0.0577108512, -0.1404473072", \
                        "-0.0016106352, -0.0025317168, -0.0047950272, -0.0103620304, -0.0240617488, -0.0577457376, -0.1404649904", \
                        "-0.0017085344, -0.0026313888, -0.0048984352, -0.0104676272, -0.0241570288, -0.0578126880, -0.1405016528", \
                        "-0.0017762960, -0.0027009536, -0.0049729328, -0.0105518496, -0.0242547424, -0.0579118064, -0.1405751136");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.2615020000, 0.2861760000, 0.3459170000, 0.4902620000, 0.8403480000, 1.6936200000, 3.7818000000", \
                        "0.2706650000, 0.2954690000, 0.3554540000, 0.5001720000, 0.8506330000, 1.7043100000, 3.7920600000", \
                        "0.2991070000, 0.3239780000, 0.3841590000, 0.5293590000, 0.8805940000, 1.7352300000, 3.8242700000", \
                        "0.3796810000, 0.4044830000, 0.4645580000, 0.6097500000, 0.9614570000, 1.8171700000, 3.9077800000", \
                        "0.6029490000, 0.6277030000, 0.6876640000, 0.8325690000, 1.1838500000, 2.0396300000, 4.1312000000", \
                        "1.1970900000, 1.2284100000, 1.3002800000, 1.4580400000, 1.8106000000, 2.6664400000, 4.7580600000", \
                        "2.6281400000, 2.6815500000, 2.7998700000, 3.0437500000, 3.5162800000, 4.4301900000, 6.5254900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0643205000, 0.0705508000, 0.0852660000, 0.1199320000, 0.2026460000, 0.4032660000, 0.8943050000", \
                        "0.0729176000, 0.0791580000, 0.0939003000, 0.1286230000, 0.2114750000, 0.4121580000, 0.9018230000", \
                        "0.0957096000, 0.1019580000, 0.1167230000, 0.1514890000, 0.2344170000, 0.4353230000, 0.9257910000", \
                        "0.1515380000, 0.1584930000, 0.1743680000, 0.2096980000, 0.2927430000, 0.4938380000, 0.9849260000", \
                        "0.2666730000, 0.2774810000, 0.3013350000, 0.3505630000, 0.4486410000, 0.6539350000, 1.1456700000", \
                        "0.4793090000, 0.4992430000, 0.5429060000, 0.6305410000, 0.7907240000, 1.0696900000, 1.5951400000", \
                        "0.8337780000, 0.8741740000, 0.9618230000, 1.1344100000, 1.4382200000, 1.9296200000, 2.7066800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1987080000, 0.2299540000, 0.3059580000, 0.4908340000, 0.9417180000, 2.0443700000, 4.7456100000", \
                        "0.1987130000, 0.2299540000, 0.3059590000, 0.4908290000, 0.9417170000, 2.0443700000, 4.7456100000", \
                        "0.1987220000, 0.2299620000, 0.3059630000, 0.4908320000, 0.9417190000, 2.0443700000, 4.7456100000", \
                        "0.1987060000, 0.2299470000, 0.3059550000, 0.4908290000, 0.9417210000, 2.0443700000, 4.7456100000", \
                        "0.2027330000, 0.2327120000, 0.3066100000, 0.4908400000, 0.9417260000, 2.0443700000, 4.7456100000", \
                        "0.2762730000, 0.3056420000, 0.3734770000, 0.5331060000, 0.9517670000, 2.0444100000, 4.7456300000", \
                        "0.4982200000, 0.5368920000, 0.6225170000, 0.8025460000, 1.1856600000, 2.1307400000, 4.7457200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0425996000, 0.0498078000, 0.0674139000, 0.1105500000, 0.2167500000, 0.4780250000, 1.1194700000", \
                        "0.0426058000, 0.0498160000, 0.0674165000, 0.1105470000, 0.2167440000, 0.4780260000, 1.1194700000", \
                        "0.0424105000, 0.0497057000, 0.0673615000, 0.1105510000, 0.2167570000, 0.4780280000, 1.1194600000", \
                        "0.0490379000, 0.0558214000, 0.0719632000, 0.1127120000, 0.2168100000, 0.4780380000, 1.1194800000", \
                        "0.0800550000, 0.0885661000, 0.1076670000, 0.1492380000, 0.2419370000, 0.4838910000, 1.1194700000", \
                        "0.1578880000, 0.1716480000, 0.2016150000, 0.2606040000, 0.3712650000, 0.5959950000, 1.1564300000", \
                        "0.3440390000, 0.3689530000, 0.4213640000, 0.5212300000, 0.6920240000, 0.9796750000, 1.5294400000");
                }
            }
            internal_power () {
                related_pin : "B2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0145998880, 0.0155390976, 0.0178398400, 0.0234684480, 0.0372434240, 0.0708986240, 0.1529600000", \
                        "0.0144970080, 0.0154426176, 0.0177553600, 0.0234023680, 0.0371976640, 0.0708597440, 0.1528976000", \
                        "0.0143604800, 0.0153085376, 0.0176292800, 0.0232985280, 0.0371304640, 0.0708511040, 0.1529856000", \
                        "0.0142555680, 0.0151986176, 0.0175107200, 0.0231738880, 0.0370229440, 0.0708288640, 0.1531584000", \
                        "0.0142290400, 0.0151670976, 0.0174691200, 0.0231095680, 0.0369275840, 0.0707682240, 0.1534160000", \
                        "0.0142608640, 0.0151968576, 0.0174902400, 0.0231166080, 0.0369061440, 0.0707090240, 0.1535520000", \
                        "0.0143282560, 0.0152624576, 0.0175529600, 0.0231702080, 0.0369408640, 0.0707106240, 0.1535312000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("-0.0011880160, -0.0021133616, -0.0043896208, -0.0099865552, -0.0237371616, -0.0574452816, -0.1401556944", \
                        "-0.0011795584, -0.0020996944, -0.0043669616, -0.0099524080, -0.0236885808, -0.0574188512, -0.1401959072", \
                        "-0.0012196320, -0.0021330160, -0.0043867536, -0.0099519456, -0.0236658832, -0.0573727712, -0.1401132272", \
                        "-0.0013495424, -0.0022547136, -0.0044901040, -0.0100230320, -0.0236997216, -0.0573761664, -0.1400956224", \
                        "-0.0015392480, -0.0024462016, -0.0046787248, -0.0101894032, -0.0238154992, -0.0574369360, -0.1401183696", \
                        "-0.0016820064, -0.0025988928, -0.0048510976, -0.0103877904, -0.0240135616, -0.0575819120, -0.1401971648", \
                        "-0.0017637600, -0.0026856880, -0.0049511232, -0.0105163888, -0.0241909168, -0.0577883632, -0.1403602256");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.2424680000, 0.2671500000, 0.3268640000, 0.4711020000, 0.8209180000, 1.6739100000, 3.7618700000", \
                        "0.2496060000, 0.2744480000, 0.3344800000, 0.4791990000, 0.8294900000, 1.6828200000, 3.7700500000", \
                        "0.2745870000, 0.2994990000, 0.3597620000, 0.5050620000, 0.8562930000, 1.7106500000, 3.7991100000", \
                        "0.3528540000, 0.3776590000, 0.4377420000, 0.5829630000, 0.9346870000, 1.7902400000, 3.8803000000", \
                        "0.5814390000, 0.6060900000, 0.6658880000, 0.8105210000, 1.1615200000, 2.0170900000, 4.1083600000", \
                        "1.1863800000, 1.2215300000, 1.2997200000, 1.4604100000, 1.8094200000, 2.6632200000, 4.7537200000", \
                        "2.5555400000, 2.6202600000, 2.7632400000, 3.0516900000, 3.5795000000, 4.4957200000, 6.5809300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0565620000, 0.0626336000, 0.0770158000, 0.1111270000, 0.1931970000, 0.3932470000, 0.8837540000", \
                        "0.0654607000, 0.0715711000, 0.0860277000, 0.1202580000, 0.2025010000, 0.4025970000, 0.8917490000", \
                        "0.0883681000, 0.0945036000, 0.1090300000, 0.1433850000, 0.2257980000, 0.4261800000, 0.9161290000", \
                        "0.1422030000, 0.1494380000, 0.1657660000, 0.2014680000, 0.2841480000, 0.4848170000, 0.9754400000", \
                        "0.2489180000, 0.2607630000, 0.2865160000, 0.3383820000, 0.4387480000, 0.6447860000, 1.1361900000", \
                        "0.4418430000, 0.4642130000, 0.5123780000, 0.6065980000, 0.7737640000, 1.0578700000, 1.5854300000", \
                        "0.7503600000, 0.7970210000, 0.8957700000, 1.0839700000, 1.4039100000, 1.9080100000, 2.6929000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1987100000, 0.2299540000, 0.3059660000, 0.4908370000, 0.9417170000, 2.0443700000, 4.7456100000", \
                        "0.1987150000, 0.2299560000, 0.3059650000, 0.4908380000, 0.9417180000, 2.0443700000, 4.7456100000", \
                        "0.1987200000, 0.2299630000, 0.3059620000, 0.4908400000, 0.9417200000, 2.0443700000, 4.7456100000", \
                        "0.1987550000, 0.2299890000, 0.3059830000, 0.4908440000, 0.9417230000, 2.0443700000, 4.7456100000", \
                        "0.2057580000, 0.2346690000, 0.3070500000, 0.4908550000, 0.9417320000, 2.0443800000, 4.7456100000", \
                        "0.3303640000, 0.3586010000, 0.4199470000, 0.5594940000, 0.9556030000, 2.0444100000, 4.7456200000", \
                        "0.6448120000, 0.6920200000, 0.7914470000, 0.9829960000, 1.3283600000, 2.1720200000, 4.7457100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0375931000, 0.0446981000, 0.0621534000, 0.1052350000, 0.2115010000, 0.4727720000, 1.1140200000", \
                        "0.0375757000, 0.0446840000, 0.0621534000, 0.1052320000, 0.2114980000, 0.4727810000, 1.1140200000", \
                        "0.0374524000, 0.0445772000, 0.0621031000, 0.1052240000, 0.2114980000, 0.4727760000, 1.1140200000", \
                        "0.0459297000, 0.0526097000, 0.0683863000, 0.1083340000, 0.2116970000, 0.4727840000, 1.1140300000", \
                        "0.0791424000, 0.0876586000, 0.1066840000, 0.1477940000, 0.2394310000, 0.4793850000, 1.1140500000", \
                        "0.1611280000, 0.1750810000, 0.2050220000, 0.2635870000, 0.3726110000, 0.5949550000, 1.1523300000", \
                        "0.3603130000, 0.3847480000, 0.4366130000, 0.5341010000, 0.7005530000, 0.9835920000, 1.5293800000");
                }
            }
        }
    }
}
