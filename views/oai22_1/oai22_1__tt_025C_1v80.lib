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
            capacitance : 0.0025310250;
            rise_capacitance : 0.0025319111;
            fall_capacitance : 0.0025301389;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0000679385, -0.0000448501, -0.0000302213, -0.0000105017, 0.0000230384, 0.0000775276, 0.0001536590");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0041432940, 0.0041633100, 0.0041691780, 0.0041713560, 0.0041717520, 0.0041703300, 0.0041685300");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0026508750;
            rise_capacitance : 0.0026512944;
            fall_capacitance : 0.0026504556;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0000071896, 0.0000003854, 0.0000110133, 0.0000284323, 0.0000610114, 0.0001147277, 0.0001900242");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0041284080, 0.0041349420, 0.0041359140, 0.0041361840, 0.0041356980, 0.0041341860, 0.0041322060");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0024119611;
            rise_capacitance : 0.0024233222;
            fall_capacitance : 0.0024006000;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0035324820, -0.0035105760, -0.0035042760, -0.0035015760, -0.0035005320, -0.0034998300, -0.0034994700");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0034607160, 0.0034833240, 0.0034906140, 0.0034943940, 0.0034963380, 0.0034970580, 0.0034975080");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B2") {
            direction : "input";
            capacitance : 0.0025050583;
            rise_capacitance : 0.0025158889;
            fall_capacitance : 0.0024942278;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0034393860, -0.0034358040, -0.0034345440, -0.0034341660, -0.0034343280, -0.0034343820, -0.0034344000");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0034214940, 0.0034288560, 0.0034306560, 0.0034317000, 0.0034323120, 0.0034324560, 0.0034325280");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 | A2) & (B1 | B2))";
            max_capacitance : 0.0633174986;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0145236960, 0.0156333078, 0.0181314630, 0.0237496410, 0.0365067720, 0.0657084600, 0.1327698360", \
                        "0.0143493120, 0.0154719738, 0.0180036630, 0.0236864610, 0.0365269320, 0.0657871200, 0.1328184360", \
                        "0.0141348060, 0.0152492058, 0.0177795630, 0.0235026810, 0.0364126320, 0.0657383400, 0.1327824360", \
                        "0.0139729680, 0.0150642738, 0.0175596030, 0.0232530210, 0.0361968120, 0.0656173800, 0.1327716360", \
                        "0.0138844440, 0.0149594778, 0.0174199230, 0.0230526810, 0.0359401320, 0.0653808600, 0.1326330360", \
                        "0.0139217940, 0.0149778198, 0.0174080430, 0.0229853610, 0.0357829920, 0.0651366000, 0.1323954360", \
                        "0.0145426500, 0.0155445858, 0.0178785630, 0.0233235810, 0.0359611920, 0.0651304800, 0.1322244360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0027086040, 0.0016676658, -0.0007303770, -0.0062449650, -0.0189331740, -0.0480759840, -0.1150135380", \
                        "0.0026162460, 0.0015770898, -0.0008133210, -0.0063177750, -0.0189803340, -0.0480942360, -0.1150416900", \
                        "0.0024893460, 0.0014556978, -0.0009222570, -0.0064101150, -0.0190552680, -0.0481588740, -0.1150665840", \
                        "0.0023362740, 0.0013077918, -0.0010607490, -0.0065252790, -0.0191396340, -0.0482162760, -0.1151082360", \
                        "0.0022181760, 0.0011866878, -0.0011847510, -0.0066447270, -0.0192388500, -0.0482830380, -0.1151485560", \
                        "0.0023576940, 0.0013064778, -0.0011022390, -0.0066174030, -0.0192619440, -0.0483238440, -0.1151801100", \
                        "0.0032585940, 0.0021692178, -0.0003172410, -0.0059740110, -0.0188227440, -0.0480867120, -0.1150698600");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0779842000, 0.0888849000, 0.1132860000, 0.1680490000, 0.2921870000, 0.5758230000, 1.2268500000", \
                        "0.0825840000, 0.0936066000, 0.1183310000, 0.1736600000, 0.2984620000, 0.5827230000, 1.2335100000", \
                        "0.0941150000, 0.1050390000, 0.1297590000, 0.1854400000, 0.3109500000, 0.5959800000, 1.2475000000", \
                        "0.1207510000, 0.1314800000, 0.1558590000, 0.2112720000, 0.3370740000, 0.6229360000, 1.2755100000", \
                        "0.1724310000, 0.1858930000, 0.2141550000, 0.2712870000, 0.3967090000, 0.6828370000, 1.3362700000", \
                        "0.2606360000, 0.2803690000, 0.3199120000, 0.3948570000, 0.5352130000, 0.8218740000, 1.4758100000", \
                        "0.4088510000, 0.4392490000, 0.5000230000, 0.6118070000, 0.8042410000, 1.1397100000, 1.7988500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0433130000, 0.0477401000, 0.0575532000, 0.0791097000, 0.1268570000, 0.2342840000, 0.4793230000", \
                        "0.0475653000, 0.0520125000, 0.0618475000, 0.0834548000, 0.1312700000, 0.2388020000, 0.4834930000", \
                        "0.0578704000, 0.0623133000, 0.0721691000, 0.0938366000, 0.1417410000, 0.2494220000, 0.4944540000", \
                        "0.0817535000, 0.0867217000, 0.0970744000, 0.1182780000, 0.1661670000, 0.2739380000, 0.5192160000", \
                        "0.1142790000, 0.1217550000, 0.1373400000, 0.1678030000, 0.2232060000, 0.3307730000, 0.5760080000", \
                        "0.1478040000, 0.1592140000, 0.1830880000, 0.2298960000, 0.3146560000, 0.4577730000, 0.7076280000", \
                        "0.1612630000, 0.1787300000, 0.2152900000, 0.2874480000, 0.4186380000, 0.6391330000, 0.9909870000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0926580000, 0.1070800000, 0.1400220000, 0.2149900000, 0.3859660000, 0.7775110000, 1.6757500000", \
                        "0.0927038000, 0.1071220000, 0.1400600000, 0.2150250000, 0.3859860000, 0.7775200000, 1.6757600000", \
                        "0.0928289000, 0.1072260000, 0.1401420000, 0.2150910000, 0.3860340000, 0.7775490000, 1.6757800000", \
                        "0.0957034000, 0.1091200000, 0.1406970000, 0.2152440000, 0.3861310000, 0.7776060000, 1.6758000000", \
                        "0.1166890000, 0.1276290000, 0.1548800000, 0.2221500000, 0.3865450000, 0.7777410000, 1.6758500000", \
                        "0.1704680000, 0.1819810000, 0.2083060000, 0.2680950000, 0.4114950000, 0.7808060000, 1.6759900000", \
                        "0.2730430000, 0.2867920000, 0.3177280000, 0.3845530000, 0.5264480000, 0.8482750000, 1.6856600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0410305000, 0.0462689000, 0.0582470000, 0.0856756000, 0.1486840000, 0.2936240000, 0.6266270000", \
                        "0.0408871000, 0.0461681000, 0.0581952000, 0.0856564000, 0.1486760000, 0.2936240000, 0.6266150000", \
                        "0.0401335000, 0.0453487000, 0.0574459000, 0.0854895000, 0.1486670000, 0.2936270000, 0.6266270000", \
                        "0.0496469000, 0.0539748000, 0.0640218000, 0.0883462000, 0.1485130000, 0.2936180000, 0.6266220000", \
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
                    values("0.0123881040, 0.0135212238, 0.0160472430, 0.0216904410, 0.0344625120, 0.0636645600, 0.1306746360", \
                        "0.0121470840, 0.0132934518, 0.0158607630, 0.0215806410, 0.0344409120, 0.0636924600, 0.1306386360", \
                        "0.0118906560, 0.0130192578, 0.0155785230, 0.0213414210, 0.0342922320, 0.0636426000, 0.1306854360", \
                        "0.0117396720, 0.0128309238, 0.0153330030, 0.0210465810, 0.0340258320, 0.0634777200, 0.1306404360", \
                        "0.0117878400, 0.0128445138, 0.0152766630, 0.0208818810, 0.0337576320, 0.0632124000, 0.1304784360", \
                        "0.0121937400, 0.0132136038, 0.0155767230, 0.0210572010, 0.0337486320, 0.0630237600, 0.1302498360", \
                        "0.0134329140, 0.0143963478, 0.0166558230, 0.0219689010, 0.0344065320, 0.0633423600, 0.1302480360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0010967940, 0.0000758538, -0.0022915170, -0.0077802570, -0.0204399900, -0.0495653040, -0.1164664080", \
                        "0.0010553760, 0.0000430218, -0.0023056830, -0.0077638590, -0.0203988240, -0.0495178020, -0.1164804120", \
                        "0.0009223650, -0.0000796788, -0.0024052050, -0.0078259770, -0.0204153480, -0.0494944380, -0.1164107880", \
                        "0.0006899652, -0.0003090834, -0.0026213778, -0.0080005410, -0.0205266240, -0.0495462240, -0.1164200940", \
                        "0.0004806522, -0.0005335038, -0.0028653462, -0.0082487844, -0.0207329256, -0.0496762020, -0.1164856680", \
                        "0.0005968314, -0.0004546440, -0.0028565946, -0.0083410524, -0.0209062422, -0.0498471480, -0.1165974660", \
                        "0.0015867720, 0.0004722678, -0.0020518650, -0.0077424390, -0.0205859880, -0.0497741040, -0.1166297040");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0632809000, 0.0743873000, 0.0990497000, 0.1540010000, 0.2781820000, 0.5617300000, 1.2125600000", \
                        "0.0664502000, 0.0776698000, 0.1027010000, 0.1583420000, 0.2832830000, 0.5674560000, 1.2179800000", \
                        "0.0768115000, 0.0878412000, 0.1127820000, 0.1687810000, 0.2945560000, 0.5796260000, 1.2309800000", \
                        "0.1053370000, 0.1157440000, 0.1400140000, 0.1954900000, 0.3214700000, 0.6074430000, 1.2598500000", \
                        "0.1600290000, 0.1752510000, 0.2055200000, 0.2621820000, 0.3869490000, 0.6727960000, 1.3260600000", \
                        "0.2480100000, 0.2711010000, 0.3170520000, 0.4011560000, 0.5443590000, 0.8278060000, 1.4802900000", \
                        "0.3975610000, 0.4311780000, 0.4992640000, 0.6262340000, 0.8430860000, 1.1922500000, 1.8417400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0342817000, 0.0386501000, 0.0482782000, 0.0694368000, 0.1165300000, 0.2231060000, 0.4670380000", \
                        "0.0388395000, 0.0432349000, 0.0529284000, 0.0742098000, 0.1214690000, 0.2282180000, 0.4717630000", \
                        "0.0495441000, 0.0537813000, 0.0634006000, 0.0847644000, 0.1322030000, 0.2392010000, 0.4831910000", \
                        "0.0702106000, 0.0758338000, 0.0873278000, 0.1092250000, 0.1565870000, 0.2637730000, 0.5080890000", \
                        "0.0944583000, 0.1030630000, 0.1206620000, 0.1540360000, 0.2126340000, 0.3204330000, 0.5648090000", \
                        "0.1146890000, 0.1279040000, 0.1550520000, 0.2066910000, 0.2970430000, 0.4451090000, 0.6961810000", \
                        "0.1074980000, 0.1277430000, 0.1694580000, 0.2492500000, 0.3893950000, 0.6182360000, 0.9762440000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0925994000, 0.1070460000, 0.1400090000, 0.2149960000, 0.3859790000, 0.7775390000, 1.6757600000", \
                        "0.0925878000, 0.1070620000, 0.1400410000, 0.2150260000, 0.3859980000, 0.7775460000, 1.6757600000", \
                        "0.0922843000, 0.1069610000, 0.1400860000, 0.2150890000, 0.3860420000, 0.7775750000, 1.6757700000", \
                        "0.0981725000, 0.1106010000, 0.1408480000, 0.2151620000, 0.3861430000, 0.7776310000, 1.6758100000", \
                        "0.1325580000, 0.1413840000, 0.1647640000, 0.2258160000, 0.3863070000, 0.7777460000, 1.6758600000", \
                        "0.1975900000, 0.2108950000, 0.2392350000, 0.2960530000, 0.4245860000, 0.7804710000, 1.6759800000", \
                        "0.3070270000, 0.3262090000, 0.3669590000, 0.4467570000, 0.5924050000, 0.8828650000, 1.6858400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0326068000, 0.0378131000, 0.0497863000, 0.0772266000, 0.1402260000, 0.2848910000, 0.6170840000", \
                        "0.0322912000, 0.0376235000, 0.0496878000, 0.0772080000, 0.1402210000, 0.2848950000, 0.6170970000", \
                        "0.0326272000, 0.0375228000, 0.0491608000, 0.0769179000, 0.1402020000, 0.2848890000, 0.6170820000", \
                        "0.0439992000, 0.0488154000, 0.0584182000, 0.0814929000, 0.1403280000, 0.2848900000, 0.6170960000", \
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
                    values("0.0198684000, 0.0209300238, 0.0233626230, 0.0289359810, 0.0416806920, 0.0709020000, 0.1379880360", \
                        "0.0197701200, 0.0208382238, 0.0232845030, 0.0288814410, 0.0416643120, 0.0709155000, 0.1379790360", \
                        "0.0196367400, 0.0207093438, 0.0231624630, 0.0287801010, 0.0415935720, 0.0708732000, 0.1379340360", \
                        "0.0195210000, 0.0205896438, 0.0230391630, 0.0286535610, 0.0414871920, 0.0708159600, 0.1379412360", \
                        "0.0194626800, 0.0205257438, 0.0229642830, 0.0285549210, 0.0413689320, 0.0707068800, 0.1378800360", \
                        "0.0195044400, 0.0205604838, 0.0229855230, 0.0285507810, 0.0413210520, 0.0706123800, 0.1377792360", \
                        "0.0200035800, 0.0210353238, 0.0234130230, 0.0288998010, 0.0415609920, 0.0707234400, 0.1377702360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0027438120, 0.0017005518, -0.0007019010, -0.0062214210, -0.0189135000, -0.0480574800, -0.1149808140", \
                        "0.0026775900, 0.0016361298, -0.0007583490, -0.0062663670, -0.0189317520, -0.0480433500, -0.1149834960", \
                        "0.0025799760, 0.0015416478, -0.0008446410, -0.0063425790, -0.0189979200, -0.0481082580, -0.1150158600", \
                        "0.0024632280, 0.0014295978, -0.0009471510, -0.0064257570, -0.0190587600, -0.0481500360, -0.1150506180", \
                        "0.0023337720, 0.0013019598, -0.0010709550, -0.0065369970, -0.0191449260, -0.0482063580, -0.1150842780", \
                        "0.0022881420, 0.0012499398, -0.0011356290, -0.0066177990, -0.0192310560, -0.0482762520, -0.1151288460", \
                        "0.0026121060, 0.0015558138, -0.0008655390, -0.0064108710, -0.0191106540, -0.0482328900, -0.1151202420");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.1305030000, 0.1412340000, 0.1655380000, 0.2204910000, 0.3448820000, 0.6282570000, 1.2775900000", \
                        "0.1357430000, 0.1465440000, 0.1709790000, 0.2261350000, 0.3507830000, 0.6344940000, 1.2834800000", \
                        "0.1478360000, 0.1586710000, 0.1831900000, 0.2385410000, 0.3635400000, 0.6476620000, 1.2971500000", \
                        "0.1746050000, 0.1854090000, 0.2098970000, 0.2652560000, 0.3904660000, 0.6750430000, 1.3252300000", \
                        "0.2353230000, 0.2462970000, 0.2707210000, 0.3260040000, 0.4511740000, 0.7359580000, 1.3866000000", \
                        "0.3503020000, 0.3647070000, 0.3958000000, 0.4604610000, 0.5911110000, 0.8762750000, 1.5273400000", \
                        "0.5496390000, 0.5708020000, 0.6159110000, 0.7063690000, 0.8778640000, 1.1979200000, 1.8519200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0555884000, 0.0600195000, 0.0698270000, 0.0913949000, 0.1391800000, 0.2467490000, 0.4920280000", \
                        "0.0604250000, 0.0648644000, 0.0746900000, 0.0962796000, 0.1440810000, 0.2516010000, 0.4962740000", \
                        "0.0705634000, 0.0750188000, 0.0848843000, 0.1065300000, 0.1544240000, 0.2621350000, 0.5072330000", \
                        "0.0907778000, 0.0954504000, 0.1055840000, 0.1272750000, 0.1752890000, 0.2831460000, 0.5285900000", \
                        "0.1234700000, 0.1295250000, 0.1423340000, 0.1684310000, 0.2206610000, 0.3293640000, 0.5751470000", \
                        "0.1626150000, 0.1717980000, 0.1911840000, 0.2295330000, 0.3003860000, 0.4291400000, 0.6810190000", \
                        "0.1856610000, 0.2004010000, 0.2314450000, 0.2925610000, 0.4033850000, 0.5904900000, 0.9033610000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.1101420000, 0.1244160000, 0.1570260000, 0.2315920000, 0.4021110000, 0.7928590000, 1.6889200000", \
                        "0.1101420000, 0.1244170000, 0.1570300000, 0.2315930000, 0.4021120000, 0.7928590000, 1.6889200000", \
                        "0.1101340000, 0.1244120000, 0.1570300000, 0.2315940000, 0.4021140000, 0.7928610000, 1.6889100000", \
                        "0.1100540000, 0.1243520000, 0.1570030000, 0.2315810000, 0.4021180000, 0.7928610000, 1.6889200000", \
                        "0.1195580000, 0.1325800000, 0.1628290000, 0.2337640000, 0.4020920000, 0.7928700000, 1.6889200000", \
                        "0.1610900000, 0.1743140000, 0.2035520000, 0.2672740000, 0.4191620000, 0.7941190000, 1.6889400000", \
                        "0.2488180000, 0.2651960000, 0.3002890000, 0.3726700000, 0.5214590000, 0.8527410000, 1.6962900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0412280000, 0.0464568000, 0.0583879000, 0.0857454000, 0.1487030000, 0.2936180000, 0.6266120000", \
                        "0.0412259000, 0.0464404000, 0.0583991000, 0.0857481000, 0.1486990000, 0.2936090000, 0.6266270000", \
                        "0.0410400000, 0.0463134000, 0.0583212000, 0.0857423000, 0.1487010000, 0.2936130000, 0.6266220000", \
                        "0.0445023000, 0.0493037000, 0.0605509000, 0.0868441000, 0.1487460000, 0.2936230000, 0.6266220000", \
                        "0.0613446000, 0.0664692000, 0.0777345000, 0.1024450000, 0.1581890000, 0.2957740000, 0.6266280000", \
                        "0.0993432000, 0.1059600000, 0.1200160000, 0.1486580000, 0.2064210000, 0.3296010000, 0.6358630000", \
                        "0.1721300000, 0.1817980000, 0.2022090000, 0.2420150000, 0.3154120000, 0.4511680000, 0.7293560000");
                }
            }
            internal_power () {
                related_pin : "B2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0178484400, 0.0189143838, 0.0213543630, 0.0269336610, 0.0396855720, 0.0689079600, 0.1359576360", \
                        "0.0176905800, 0.0187655238, 0.0212224230, 0.0268314210, 0.0396195120, 0.0688575600, 0.1358424360", \
                        "0.0174911400, 0.0185707638, 0.0210386430, 0.0266762610, 0.0395115120, 0.0688066200, 0.1358568360", \
                        "0.0173320200, 0.0184035438, 0.0208608030, 0.0264912210, 0.0393496920, 0.0687022200, 0.1358352360", \
                        "0.0173293200, 0.0183864438, 0.0208156230, 0.0263963610, 0.0392076720, 0.0685578600, 0.1357470360", \
                        "0.0176580000, 0.0186960438, 0.0210854430, 0.0265913010, 0.0392868720, 0.0685150200, 0.1356516360", \
                        "0.0187596000, 0.0197681238, 0.0220961430, 0.0274868010, 0.0399890520, 0.0689504400, 0.1358172360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0012973680, 0.0002685978, -0.0021117510, -0.0076110210, -0.0202751820, -0.0493966080, -0.1162893240", \
                        "0.0012794040, 0.0002590398, -0.0021041370, -0.0075780270, -0.0202254660, -0.0493480800, -0.1163037060", \
                        "0.0011642760, 0.0001529478, -0.0021885030, -0.0076307310, -0.0202402080, -0.0493313220, -0.1162511640", \
                        "0.0009383490, -0.0000642780, -0.0023857290, -0.0077832630, -0.0203338080, -0.0493724880, -0.1162561860", \
                        "0.0006699546, -0.0003380994, -0.0026633664, -0.0080436744, -0.0205360020, -0.0494954460, -0.1163176020", \
                        "0.0005497704, -0.0004789962, -0.0028423692, -0.0082743498, -0.0207894870, -0.0497024640, -0.1164435120", \
                        "0.0009256860, -0.0001402074, -0.0025750386, -0.0081254304, -0.0207956538, -0.0498264480, -0.1165775940");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.1167300000, 0.1274960000, 0.1518390000, 0.2068060000, 0.3311560000, 0.6144200000, 1.2635700000", \
                        "0.1206470000, 0.1314990000, 0.1560140000, 0.2112500000, 0.3359040000, 0.6194850000, 1.2682400000", \
                        "0.1314380000, 0.1423260000, 0.1669490000, 0.2224460000, 0.3475550000, 0.6316650000, 1.2809800000", \
                        "0.1592740000, 0.1700900000, 0.1946050000, 0.2500430000, 0.3753650000, 0.6600090000, 1.3100400000", \
                        "0.2273840000, 0.2380880000, 0.2620870000, 0.3169850000, 0.4417830000, 0.7263640000, 1.3768800000", \
                        "0.3531600000, 0.3691820000, 0.4031660000, 0.4710030000, 0.5993950000, 0.8824190000, 1.5322100000", \
                        "0.5572070000, 0.5812530000, 0.6324540000, 0.7349190000, 0.9241550000, 1.2489200000, 1.8948700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0472785000, 0.0516767000, 0.0613677000, 0.0826698000, 0.1301170000, 0.2375700000, 0.4834070000", \
                        "0.0523390000, 0.0567686000, 0.0665268000, 0.0879282000, 0.1354810000, 0.2429490000, 0.4881450000", \
                        "0.0624654000, 0.0669270000, 0.0767614000, 0.0982949000, 0.1460360000, 0.2537810000, 0.4994880000", \
                        "0.0814712000, 0.0864011000, 0.0969460000, 0.1188910000, 0.1668730000, 0.2748730000, 0.5209980000", \
                        "0.1092010000, 0.1159870000, 0.1300590000, 0.1578190000, 0.2116110000, 0.3210510000, 0.5676560000", \
                        "0.1378710000, 0.1484370000, 0.1702980000, 0.2123560000, 0.2875950000, 0.4197780000, 0.6736360000", \
                        "0.1429700000, 0.1600690000, 0.1953960000, 0.2630290000, 0.3818610000, 0.5766300000, 0.8951190000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.1101410000, 0.1244170000, 0.1570300000, 0.2315900000, 0.4021110000, 0.7928580000, 1.6889100000", \
                        "0.1101430000, 0.1244150000, 0.1570290000, 0.2315930000, 0.4021120000, 0.7928580000, 1.6889100000", \
                        "0.1101190000, 0.1244020000, 0.1570280000, 0.2315940000, 0.4021140000, 0.7928590000, 1.6889200000", \
                        "0.1094210000, 0.1238590000, 0.1568860000, 0.2315740000, 0.4021130000, 0.7928630000, 1.6889200000", \
                        "0.1254280000, 0.1374340000, 0.1657970000, 0.2342360000, 0.4020620000, 0.7928650000, 1.6889200000", \
                        "0.1830760000, 0.1974720000, 0.2275800000, 0.2867650000, 0.4270040000, 0.7934690000, 1.6889300000", \
                        "0.2819960000, 0.3031810000, 0.3468150000, 0.4299430000, 0.5797520000, 0.8812920000, 1.6956700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0337246000, 0.0388893000, 0.0507707000, 0.0781555000, 0.1413490000, 0.2868330000, 0.6210110000", \
                        "0.0337189000, 0.0388812000, 0.0507599000, 0.0781565000, 0.1413490000, 0.2868300000, 0.6210250000", \
                        "0.0335897000, 0.0387812000, 0.0506956000, 0.0781496000, 0.1413570000, 0.2868400000, 0.6210110000", \
                        "0.0386517000, 0.0431881000, 0.0539284000, 0.0797894000, 0.1415090000, 0.2868430000, 0.6210320000", \
                        "0.0562871000, 0.0613878000, 0.0726096000, 0.0971724000, 0.1522010000, 0.2893310000, 0.6210420000", \
                        "0.0944451000, 0.1012550000, 0.1156680000, 0.1446470000, 0.2023510000, 0.3249410000, 0.6306960000", \
                        "0.1676000000, 0.1775960000, 0.1984340000, 0.2389680000, 0.3128040000, 0.4485270000, 0.7263290000");
                }
            }
        }
    }
}
