/* oai22_1 at tt_025C_1v80: written by tcl/char.tcl from ngspice runs on oai22_1.rc.spice (oai22_1); do not edit. */
library ("dulab_oai22_1__tt_025C_1v80") {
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
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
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
            value : 3.544081e-05;
            when : "!A1&!A2&!B1&!B2";
        }
        leakage_power () {
            value : 4.088731e-04;
            when : "!A1&!A2&!B1&B2";
        }
        leakage_power () {
            value : 4.088731e-04;
            when : "!A1&!A2&B1&!B2";
        }
        leakage_power () {
            value : 4.088731e-04;
            when : "!A1&!A2&B1&B2";
        }
        leakage_power () {
            value : 3.090749e-04;
            when : "!A1&A2&!B1&!B2";
        }
        leakage_power () {
            value : 5.413575e-03;
            when : "!A1&A2&!B1&B2";
        }
        leakage_power () {
            value : 2.831458e-03;
            when : "!A1&A2&B1&!B2";
        }
        leakage_power () {
            value : 5.406609e-03;
            when : "!A1&A2&B1&B2";
        }
        leakage_power () {
            value : 3.090749e-04;
            when : "A1&!A2&!B1&!B2";
        }
        leakage_power () {
            value : 2.831602e-03;
            when : "A1&!A2&!B1&B2";
        }
        leakage_power () {
            value : 2.494885e-04;
            when : "A1&!A2&B1&!B2";
        }
        leakage_power () {
            value : 2.824636e-03;
            when : "A1&!A2&B1&B2";
        }
        leakage_power () {
            value : 3.147253e-04;
            when : "A1&A2&!B1&!B2";
        }
        leakage_power () {
            value : 5.406721e-03;
            when : "A1&A2&!B1&B2";
        }
        leakage_power () {
            value : 2.824604e-03;
            when : "A1&A2&B1&!B2";
        }
        leakage_power () {
            value : 5.399755e-03;
            when : "A1&A2&B1&B2";
        }
        area : 7.5072000000;
        cell_footprint : "dulab__oai22";
        cell_leakage_power : 2.211461e-03;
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
            capacitance : 0.0025310333;
            rise_capacitance : 0.0025318944;
            fall_capacitance : 0.0025301722;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0000679061, -0.0000448130, -0.0000302261, -0.0000104814, 0.0000230024, 0.0000773032, 0.0001532626");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0041432940, 0.0041632380, 0.0041691780, 0.0041713560, 0.0041717340, 0.0041703300, 0.0041685660");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0026509167;
            rise_capacitance : 0.0026512889;
            fall_capacitance : 0.0026505444;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0000072660, 0.0000003611, 0.0000110154, 0.0000284578, 0.0000610609, 0.0001149343, 0.0001902708");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0041283540, 0.0041349420, 0.0041359140, 0.0041361840, 0.0041355180, 0.0041339520, 0.0041319720");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0024119667;
            rise_capacitance : 0.0024233222;
            fall_capacitance : 0.0024006111;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0035324820, -0.0035105760, -0.0035042760, -0.0035015580, -0.0035005140, -0.0034998300, -0.0034994880");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0034607160, 0.0034833240, 0.0034906140, 0.0034943940, 0.0034963380, 0.0034970580, 0.0034974900");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B2") {
            direction : "input";
            capacitance : 0.0025050778;
            rise_capacitance : 0.0025158889;
            fall_capacitance : 0.0024942667;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0034394040, -0.0034358040, -0.0034345620, -0.0034341840, -0.0034343100, -0.0034344540, -0.0034345260");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0034214940, 0.0034288560, 0.0034306560, 0.0034317000, 0.0034323300, 0.0034324560, 0.0034325460");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 | A2) & (B1 | B2))";
            max_capacitance : 0.0621357343;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0145229940, 0.0156327858, 0.0181312830, 0.0237501810, 0.0365078520, 0.0657108000, 0.1327716360", \
                        "0.0143488980, 0.0154714158, 0.0180033030, 0.0236873610, 0.0365280120, 0.0657894600, 0.1328202360", \
                        "0.0141341040, 0.0152487738, 0.0177793830, 0.0235032210, 0.0364137120, 0.0657406800, 0.1327842360", \
                        "0.0139723740, 0.0150639498, 0.0175594230, 0.0232537410, 0.0361975320, 0.0656193600, 0.1327716360", \
                        "0.0138838680, 0.0149591718, 0.0174201030, 0.0230534010, 0.0359408520, 0.0653819400, 0.1326348360", \
                        "0.0139217760, 0.0149777838, 0.0174080430, 0.0229855410, 0.0357831720, 0.0651366000, 0.1323954360", \
                        "0.0145426320, 0.0155445858, 0.0178785630, 0.0233234010, 0.0359610120, 0.0651304800, 0.1322244360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0027089280, 0.0016678998, -0.0007301970, -0.0062448750, -0.0189331020, -0.0480759480, -0.1150135200", \
                        "0.0026165520, 0.0015773418, -0.0008131770, -0.0063176670, -0.0189802800, -0.0480942000, -0.1150416720", \
                        "0.0024893100, 0.0014557158, -0.0009221670, -0.0064100970, -0.0190552140, -0.0481587840, -0.1150665660", \
                        "0.0023363460, 0.0013077558, -0.0010607130, -0.0065250810, -0.0191395800, -0.0482162940, -0.1151082000", \
                        "0.0022181760, 0.0011866698, -0.0011847690, -0.0066447270, -0.0192388500, -0.0482829840, -0.1151485380", \
                        "0.0023576220, 0.0013064418, -0.0011021310, -0.0066174030, -0.0192619440, -0.0483238620, -0.1151800920", \
                        "0.0032584320, 0.0021690738, -0.0003173850, -0.0059741010, -0.0188227080, -0.0480866940, -0.1150698600");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0779840000, 0.0888854000, 0.1132860000, 0.1680490000, 0.2921880000, 0.5758310000, 1.2268600000", \
                        "0.0825862000, 0.0936063000, 0.1183300000, 0.1736620000, 0.2984630000, 0.5827310000, 1.2335100000", \
                        "0.0941147000, 0.1050390000, 0.1297590000, 0.1854390000, 0.3109500000, 0.5959880000, 1.2475100000", \
                        "0.1207500000, 0.1314800000, 0.1558590000, 0.2112720000, 0.3370730000, 0.6229420000, 1.2755100000", \
                        "0.1724310000, 0.1858930000, 0.2141550000, 0.2712870000, 0.3967090000, 0.6828400000, 1.3362700000", \
                        "0.2606360000, 0.2803690000, 0.3199120000, 0.3948570000, 0.5352130000, 0.8218740000, 1.4758100000", \
                        "0.4088500000, 0.4392480000, 0.5000220000, 0.6118070000, 0.8042400000, 1.1397100000, 1.7988500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0433130000, 0.0477401000, 0.0575532000, 0.0791101000, 0.1268570000, 0.2342840000, 0.4793230000", \
                        "0.0475653000, 0.0520125000, 0.0618475000, 0.0834548000, 0.1312700000, 0.2388020000, 0.4834930000", \
                        "0.0578702000, 0.0623130000, 0.0721688000, 0.0938363000, 0.1417410000, 0.2494220000, 0.4944540000", \
                        "0.0817535000, 0.0867217000, 0.0970744000, 0.1182790000, 0.1661670000, 0.2739380000, 0.5192160000", \
                        "0.1142790000, 0.1217550000, 0.1373400000, 0.1678030000, 0.2232060000, 0.3307730000, 0.5760080000", \
                        "0.1478040000, 0.1592140000, 0.1830880000, 0.2298960000, 0.3146560000, 0.4577730000, 0.7076280000", \
                        "0.1612630000, 0.1787300000, 0.2152900000, 0.2874480000, 0.4186380000, 0.6391330000, 0.9909870000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0926552000, 0.1070710000, 0.1400180000, 0.2149970000, 0.3859840000, 0.7775420000, 1.6757500000", \
                        "0.0927016000, 0.1071170000, 0.1400550000, 0.2150330000, 0.3860030000, 0.7775520000, 1.6757600000", \
                        "0.0928277000, 0.1072250000, 0.1401410000, 0.2150980000, 0.3860490000, 0.7775790000, 1.6757700000", \
                        "0.0957027000, 0.1091180000, 0.1406970000, 0.2152460000, 0.3861430000, 0.7776360000, 1.6758000000", \
                        "0.1166850000, 0.1276270000, 0.1548810000, 0.2221500000, 0.3865490000, 0.7777540000, 1.6758500000", \
                        "0.1704680000, 0.1819790000, 0.2083060000, 0.2680950000, 0.4114950000, 0.7808050000, 1.6759900000", \
                        "0.2730390000, 0.2867880000, 0.3177240000, 0.3845490000, 0.5264430000, 0.8482740000, 1.6856600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0410305000, 0.0462689000, 0.0582470000, 0.0856756000, 0.1486840000, 0.2936240000, 0.6266270000", \
                        "0.0408871000, 0.0461681000, 0.0581952000, 0.0856564000, 0.1486760000, 0.2936240000, 0.6266150000", \
                        "0.0401333000, 0.0453484000, 0.0574456000, 0.0854894000, 0.1486670000, 0.2936270000, 0.6266270000", \
                        "0.0496469000, 0.0539748000, 0.0640216000, 0.0883467000, 0.1485130000, 0.2936180000, 0.6266220000", \
                        "0.0736960000, 0.0798514000, 0.0925940000, 0.1177200000, 0.1679530000, 0.2971310000, 0.6266360000", \
                        "0.1183750000, 0.1275290000, 0.1460250000, 0.1809990000, 0.2437500000, 0.3579370000, 0.6416130000", \
                        "0.1958550000, 0.2102760000, 0.2392400000, 0.2927950000, 0.3842800000, 0.5360230000, 0.7986740000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0123873660, 0.0135208098, 0.0160472430, 0.0216908010, 0.0344632320, 0.0636661800, 0.1306764360", \
                        "0.0121464720, 0.0132931098, 0.0158607630, 0.0215808210, 0.0344414520, 0.0636940800, 0.1306404360", \
                        "0.0118901340, 0.0130190238, 0.0155785230, 0.0213417810, 0.0342925920, 0.0636440400, 0.1306854360", \
                        "0.0117393120, 0.0128307438, 0.0153328230, 0.0210469410, 0.0340261920, 0.0634789800, 0.1306404360", \
                        "0.0117875880, 0.0128442438, 0.0152768430, 0.0208822410, 0.0337578120, 0.0632133000, 0.1304802360", \
                        "0.0121937400, 0.0132136398, 0.0155767230, 0.0210573810, 0.0337488120, 0.0630237600, 0.1302498360", \
                        "0.0134327520, 0.0143961678, 0.0166558230, 0.0219687210, 0.0344065320, 0.0633423600, 0.1302480360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0010967580, 0.0000759798, -0.0022913910, -0.0077801490, -0.0204399180, -0.0495652680, -0.1164663900", \
                        "0.0010553940, 0.0000431478, -0.0023055570, -0.0077638050, -0.0203987700, -0.0495177660, -0.1164804300", \
                        "0.0009223650, -0.0000796536, -0.0024050250, -0.0078259950, -0.0204153300, -0.0494943840, -0.1164107520", \
                        "0.0006899652, -0.0003090960, -0.0026213778, -0.0080004330, -0.0205265880, -0.0495462060, -0.1164200760", \
                        "0.0004806558, -0.0005335056, -0.0028653498, -0.0082487844, -0.0207329202, -0.0496761660, -0.1164856500", \
                        "0.0005968512, -0.0004546314, -0.0028565712, -0.0083410560, -0.0209062674, -0.0498471480, -0.1165974480", \
                        "0.0015868260, 0.0004723398, -0.0020517930, -0.0077424210, -0.0205859880, -0.0497741220, -0.1166297580");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0632806000, 0.0743870000, 0.0990498000, 0.1540010000, 0.2781830000, 0.5617380000, 1.2125600000", \
                        "0.0664500000, 0.0776695000, 0.1027010000, 0.1583420000, 0.2832840000, 0.5674640000, 1.2179900000", \
                        "0.0768112000, 0.0878411000, 0.1127820000, 0.1687810000, 0.2945570000, 0.5796340000, 1.2309800000", \
                        "0.1053370000, 0.1157440000, 0.1400130000, 0.1954900000, 0.3214700000, 0.6074490000, 1.2598500000", \
                        "0.1600290000, 0.1752500000, 0.2055190000, 0.2621820000, 0.3869490000, 0.6727990000, 1.3260700000", \
                        "0.2480100000, 0.2711010000, 0.3170520000, 0.4011550000, 0.5443580000, 0.8278060000, 1.4802900000", \
                        "0.3975610000, 0.4311780000, 0.4992640000, 0.6262340000, 0.8430850000, 1.1922500000, 1.8417400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0342814000, 0.0386501000, 0.0482783000, 0.0694372000, 0.1165300000, 0.2231060000, 0.4670380000", \
                        "0.0388392000, 0.0432349000, 0.0529284000, 0.0742098000, 0.1214690000, 0.2282180000, 0.4717630000", \
                        "0.0495441000, 0.0537812000, 0.0634010000, 0.0847641000, 0.1322030000, 0.2392010000, 0.4831910000", \
                        "0.0702106000, 0.0758338000, 0.0873278000, 0.1092260000, 0.1565870000, 0.2637730000, 0.5080890000", \
                        "0.0944583000, 0.1030630000, 0.1206620000, 0.1540360000, 0.2126340000, 0.3204330000, 0.5648090000", \
                        "0.1146890000, 0.1279040000, 0.1550520000, 0.2066910000, 0.2970430000, 0.4451090000, 0.6961810000", \
                        "0.1074980000, 0.1277430000, 0.1694580000, 0.2492500000, 0.3893950000, 0.6182350000, 0.9762440000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0925966000, 0.1070440000, 0.1400090000, 0.2149960000, 0.3859800000, 0.7775400000, 1.6757600000", \
                        "0.0925864000, 0.1070610000, 0.1400410000, 0.2150260000, 0.3859990000, 0.7775470000, 1.6757600000", \
                        "0.0922835000, 0.1069610000, 0.1400850000, 0.2150890000, 0.3860420000, 0.7775760000, 1.6757700000", \
                        "0.0981720000, 0.1106000000, 0.1408470000, 0.2151610000, 0.3861440000, 0.7776320000, 1.6758000000", \
                        "0.1325570000, 0.1413790000, 0.1647630000, 0.2258160000, 0.3863070000, 0.7777470000, 1.6758500000", \
                        "0.1975890000, 0.2108950000, 0.2392350000, 0.2960540000, 0.4245860000, 0.7804710000, 1.6759800000", \
                        "0.3070150000, 0.3261980000, 0.3669500000, 0.4467500000, 0.5924010000, 0.8828640000, 1.6858300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0326068000, 0.0378131000, 0.0497863000, 0.0772266000, 0.1402260000, 0.2848910000, 0.6170840000", \
                        "0.0322912000, 0.0376235000, 0.0496878000, 0.0772080000, 0.1402210000, 0.2848950000, 0.6170970000", \
                        "0.0326272000, 0.0375228000, 0.0491611000, 0.0769178000, 0.1402020000, 0.2848890000, 0.6170820000", \
                        "0.0439992000, 0.0488154000, 0.0584182000, 0.0814934000, 0.1403280000, 0.2848900000, 0.6170960000", \
                        "0.0679049000, 0.0742767000, 0.0873709000, 0.1128310000, 0.1623590000, 0.2892240000, 0.6170920000", \
                        "0.1116500000, 0.1212810000, 0.1405030000, 0.1761320000, 0.2392620000, 0.3529610000, 0.6332710000", \
                        "0.1881580000, 0.2033320000, 0.2333340000, 0.2879040000, 0.3799190000, 0.5315420000, 0.7934320000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0198685800, 0.0209300238, 0.0233628030, 0.0289327410, 0.0416796120, 0.0709012800, 0.1379880360", \
                        "0.0197701200, 0.0208382238, 0.0232845030, 0.0288782010, 0.0416632320, 0.0709146000, 0.1379772360", \
                        "0.0196369200, 0.0207095238, 0.0231624630, 0.0287775810, 0.0415915920, 0.0708724800, 0.1379340360", \
                        "0.0195210000, 0.0205896438, 0.0230391630, 0.0286508610, 0.0414853920, 0.0708148800, 0.1379412360", \
                        "0.0194626800, 0.0205255638, 0.0229641030, 0.0285549210, 0.0413664120, 0.0707061600, 0.1378800360", \
                        "0.0195044400, 0.0205604838, 0.0229855230, 0.0285507810, 0.0413210520, 0.0706123800, 0.1377792360", \
                        "0.0200035800, 0.0210353238, 0.0234130230, 0.0288999810, 0.0415609920, 0.0707234400, 0.1377702360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0027438120, 0.0017005518, -0.0007019010, -0.0062214210, -0.0189135000, -0.0480574800, -0.1149808140", \
                        "0.0026775900, 0.0016361298, -0.0007583490, -0.0062663670, -0.0189317700, -0.0480433500, -0.1149834960", \
                        "0.0025799760, 0.0015416478, -0.0008448210, -0.0063426690, -0.0189979200, -0.0481082940, -0.1150158600", \
                        "0.0024632820, 0.0014296158, -0.0009471510, -0.0064259010, -0.0190587600, -0.0481501080, -0.1150506360", \
                        "0.0023337720, 0.0013019598, -0.0010709370, -0.0065369430, -0.0191449260, -0.0482063760, -0.1150843320", \
                        "0.0022880340, 0.0012497778, -0.0011358450, -0.0066177810, -0.0192310200, -0.0482762520, -0.1151288820", \
                        "0.0026120880, 0.0015557418, -0.0008656650, -0.0064110690, -0.0191108160, -0.0482328720, -0.1151202420");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.1305030000, 0.1412340000, 0.1655380000, 0.2204620000, 0.3448720000, 0.6282500000, 1.2775800000", \
                        "0.1357430000, 0.1465440000, 0.1709790000, 0.2261080000, 0.3507740000, 0.6344870000, 1.2834800000", \
                        "0.1478360000, 0.1586710000, 0.1831900000, 0.2385200000, 0.3635250000, 0.6476550000, 1.2971500000", \
                        "0.1746050000, 0.1854090000, 0.2098970000, 0.2652320000, 0.3904500000, 0.6750330000, 1.3252200000", \
                        "0.2353230000, 0.2462960000, 0.2707200000, 0.3260040000, 0.4511520000, 0.7359510000, 1.3866000000", \
                        "0.3503020000, 0.3647070000, 0.3958000000, 0.4604610000, 0.5911110000, 0.8762750000, 1.5273400000", \
                        "0.5496390000, 0.5708020000, 0.6159110000, 0.7063690000, 0.8778640000, 1.1979200000, 1.8519200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0555885000, 0.0600196000, 0.0698274000, 0.0913950000, 0.1391800000, 0.2467490000, 0.4920280000", \
                        "0.0604250000, 0.0648644000, 0.0746900000, 0.0962796000, 0.1440820000, 0.2516010000, 0.4962750000", \
                        "0.0705634000, 0.0750188000, 0.0848838000, 0.1065300000, 0.1544240000, 0.2621330000, 0.5072330000", \
                        "0.0907778000, 0.0954504000, 0.1055840000, 0.1272750000, 0.1752890000, 0.2831460000, 0.5285900000", \
                        "0.1234700000, 0.1295250000, 0.1423340000, 0.1684310000, 0.2206610000, 0.3293640000, 0.5751470000", \
                        "0.1626150000, 0.1717980000, 0.1911840000, 0.2295330000, 0.3003860000, 0.4291400000, 0.6810190000", \
                        "0.1856600000, 0.2004010000, 0.2314450000, 0.2925610000, 0.4033850000, 0.5904900000, 0.9033610000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.1311200000, 0.1452870000, 0.1778200000, 0.2523710000, 0.4229780000, 0.8139660000, 1.7104300000", \
                        "0.1311650000, 0.1453320000, 0.1778620000, 0.2524040000, 0.4230000000, 0.8139840000, 1.7104400000", \
                        "0.1312540000, 0.1454240000, 0.1779480000, 0.2524700000, 0.4230520000, 0.8140130000, 1.7104500000", \
                        "0.1313020000, 0.1454900000, 0.1780720000, 0.2526060000, 0.4231590000, 0.8140760000, 1.7104800000", \
                        "0.1429660000, 0.1556710000, 0.1854390000, 0.2557700000, 0.4233220000, 0.8142090000, 1.7105500000", \
                        "0.1906540000, 0.2028170000, 0.2302590000, 0.2916380000, 0.4421500000, 0.8159940000, 1.7106900000", \
                        "0.2905490000, 0.3050720000, 0.3369400000, 0.4047720000, 0.5485010000, 0.8766480000, 1.7187200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0412280000, 0.0464568000, 0.0583879000, 0.0857454000, 0.1487030000, 0.2936180000, 0.6266120000", \
                        "0.0412259000, 0.0464404000, 0.0583991000, 0.0857481000, 0.1486990000, 0.2936090000, 0.6266270000", \
                        "0.0410400000, 0.0463134000, 0.0583212000, 0.0857423000, 0.1487010000, 0.2936130000, 0.6266220000", \
                        "0.0445001000, 0.0493032000, 0.0605509000, 0.0868432000, 0.1487460000, 0.2936230000, 0.6266220000", \
                        "0.0613447000, 0.0664693000, 0.0777345000, 0.1024450000, 0.1581890000, 0.2957740000, 0.6266280000", \
                        "0.1008670000, 0.1068920000, 0.1200160000, 0.1486580000, 0.2064210000, 0.3296010000, 0.6358620000", \
                        "0.1786050000, 0.1875430000, 0.2063920000, 0.2434780000, 0.3154120000, 0.4511680000, 0.7293560000");
                }
            }
            internal_power () {
                related_pin : "B2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0178486200, 0.0189145638, 0.0213545430, 0.0269306010, 0.0396843120, 0.0689072400, 0.1359576360", \
                        "0.0176907600, 0.0187657038, 0.0212226030, 0.0268287210, 0.0396184320, 0.0688566600, 0.1358424360", \
                        "0.0174911400, 0.0185709438, 0.0210386430, 0.0266735610, 0.0395102520, 0.0688059000, 0.1358568360", \
                        "0.0173320200, 0.0184037238, 0.0208609830, 0.0264881610, 0.0393480720, 0.0687013200, 0.1358334360", \
                        "0.0173293200, 0.0183864438, 0.0208156230, 0.0263961810, 0.0392051520, 0.0685575000, 0.1357452360", \
                        "0.0176580000, 0.0186960438, 0.0210854430, 0.0265914810, 0.0392866920, 0.0685150200, 0.1356516360", \
                        "0.0187596000, 0.0197681238, 0.0220961430, 0.0274868010, 0.0399892320, 0.0689504400, 0.1358172360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0012973680, 0.0002685978, -0.0021117510, -0.0076110210, -0.0202751820, -0.0493966080, -0.1162893240", \
                        "0.0012794040, 0.0002590398, -0.0021041370, -0.0075780270, -0.0202254840, -0.0493480800, -0.1163037060", \
                        "0.0011640240, 0.0001527678, -0.0021887010, -0.0076308210, -0.0202402260, -0.0493313220, -0.1162511640", \
                        "0.0009382356, -0.0000643140, -0.0023857470, -0.0077834430, -0.0203338260, -0.0493725420, -0.1162561860", \
                        "0.0006699600, -0.0003380940, -0.0026633628, -0.0080436672, -0.0205359840, -0.0494955720, -0.1163176380", \
                        "0.0005497362, -0.0004791258, -0.0028425924, -0.0082744722, -0.0207895914, -0.0497024640, -0.1164435660", \
                        "0.0009256842, -0.0001402200, -0.0025750926, -0.0081255402, -0.0207958518, -0.0498266100, -0.1165775940");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.1167300000, 0.1274960000, 0.1518390000, 0.2067780000, 0.3311460000, 0.6144140000, 1.2635600000", \
                        "0.1206470000, 0.1314990000, 0.1560140000, 0.2112250000, 0.3358950000, 0.6194780000, 1.2682300000", \
                        "0.1314380000, 0.1423260000, 0.1669490000, 0.2224230000, 0.3475450000, 0.6316590000, 1.2809800000", \
                        "0.1592740000, 0.1700900000, 0.1946050000, 0.2500150000, 0.3753520000, 0.6600020000, 1.3100400000", \
                        "0.2273840000, 0.2380880000, 0.2620850000, 0.3169830000, 0.4417610000, 0.7263600000, 1.3768800000", \
                        "0.3531600000, 0.3691820000, 0.4031660000, 0.4710030000, 0.5993930000, 0.8824190000, 1.5322000000", \
                        "0.5572070000, 0.5812530000, 0.6324540000, 0.7349190000, 0.9241550000, 1.2489200000, 1.8948700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0472786000, 0.0516767000, 0.0613678000, 0.0826701000, 0.1301170000, 0.2375700000, 0.4834070000", \
                        "0.0523390000, 0.0567686000, 0.0665268000, 0.0879282000, 0.1354820000, 0.2429490000, 0.4881460000", \
                        "0.0624646000, 0.0669265000, 0.0767609000, 0.0982948000, 0.1460360000, 0.2537790000, 0.4994880000", \
                        "0.0814712000, 0.0864011000, 0.0969460000, 0.1188900000, 0.1668730000, 0.2748730000, 0.5209980000", \
                        "0.1092010000, 0.1159870000, 0.1300590000, 0.1578190000, 0.2116110000, 0.3210500000, 0.5676560000", \
                        "0.1378690000, 0.1484350000, 0.1702960000, 0.2123540000, 0.2875940000, 0.4197780000, 0.6736360000", \
                        "0.1429680000, 0.1600670000, 0.1953940000, 0.2630270000, 0.3818590000, 0.5766290000, 0.8951190000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.1311180000, 0.1452850000, 0.1778140000, 0.2523640000, 0.4229720000, 0.8139650000, 1.7104200000", \
                        "0.1311630000, 0.1453290000, 0.1778560000, 0.2523980000, 0.4229970000, 0.8139820000, 1.7104300000", \
                        "0.1312170000, 0.1454010000, 0.1779360000, 0.2524650000, 0.4230470000, 0.8140100000, 1.7104400000", \
                        "0.1309560000, 0.1449310000, 0.1778310000, 0.2525880000, 0.4231600000, 0.8140750000, 1.7104800000", \
                        "0.1502840000, 0.1618140000, 0.1893520000, 0.2566200000, 0.4232680000, 0.8142090000, 1.7105500000", \
                        "0.2167820000, 0.2295800000, 0.2569860000, 0.3128150000, 0.4509270000, 0.8153420000, 1.7106900000", \
                        "0.3332040000, 0.3515990000, 0.3902770000, 0.4666660000, 0.6090850000, 0.9064320000, 1.7182600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0337246000, 0.0388893000, 0.0507707000, 0.0781555000, 0.1413490000, 0.2868330000, 0.6210110000", \
                        "0.0337189000, 0.0388812000, 0.0507599000, 0.0781565000, 0.1413490000, 0.2868300000, 0.6210250000", \
                        "0.0335893000, 0.0387810000, 0.0506955000, 0.0781496000, 0.1413570000, 0.2868400000, 0.6210110000", \
                        "0.0386517000, 0.0431881000, 0.0539282000, 0.0797884000, 0.1415090000, 0.2868430000, 0.6210320000", \
                        "0.0562871000, 0.0613878000, 0.0726096000, 0.0971724000, 0.1522010000, 0.2893310000, 0.6210420000", \
                        "0.0973768000, 0.1035250000, 0.1165580000, 0.1446480000, 0.2023520000, 0.3249410000, 0.6306960000", \
                        "0.1784530000, 0.1870010000, 0.2054020000, 0.2421110000, 0.3128050000, 0.4485280000, 0.7263290000");
                }
            }
        }
    }
}
