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
            capacitance : 0.0025310222;
            rise_capacitance : 0.0025319056;
            fall_capacitance : 0.0025301389;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0005564232, 0.0005863086, 0.0006038820, 0.0006252570, 0.0006599538, 0.0007151778, 0.0007919100");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0035015760, 0.0035233380, 0.0035307900, 0.0035332560, 0.0035331480, 0.0035312760, 0.0035287920");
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
                    values("0.0005945346, 0.0005990742, 0.0006099624, 0.0006279048, 0.0006609510, 0.0007149294, 0.0007905708");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0035344080, 0.0035370000, 0.0035371260, 0.0035366760, 0.0035347320, 0.0035330400, 0.0035309340");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0024119639;
            rise_capacitance : 0.0024233278;
            fall_capacitance : 0.0024006000;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0029151900, -0.0028912680, -0.0028837620, -0.0028805400, -0.0028794240, -0.0028788840, -0.0028785060");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0028396080, 0.0028608660, 0.0028687500, 0.0028723860, 0.0028740960, 0.0028747260, 0.0028750860");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B2") {
            direction : "input";
            capacitance : 0.0025050639;
            rise_capacitance : 0.0025159056;
            fall_capacitance : 0.0024942222;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0028399140, -0.0028389420, -0.0028370700, -0.0028364400, -0.0028365480, -0.0028364580, -0.0028365660");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0028289340, 0.0028321200, 0.0028333260, 0.0028340460, 0.0028335780, 0.0028338660, 0.0028340280");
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
                    values("0.0195013800, 0.0206161038, 0.0231228630, 0.0287556210, 0.0415388520, 0.0707650200, 0.1377900360", \
                        "0.0193365000, 0.0204649038, 0.0230055030, 0.0287059410, 0.0415692720, 0.0708346800, 0.1377648360", \
                        "0.0191354400, 0.0202546638, 0.0227959830, 0.0285378210, 0.0414826920, 0.0708602400, 0.1379538360", \
                        "0.0189898200, 0.0200856438, 0.0225895230, 0.0283007610, 0.0412764120, 0.0707450400, 0.1379592360", \
                        "0.0189302400, 0.0200091438, 0.0224777430, 0.0281245410, 0.0410373720, 0.0705216600, 0.1378296360", \
                        "0.0190198800, 0.0200784438, 0.0225121230, 0.0280973610, 0.0409140720, 0.0702995400, 0.1376064360", \
                        "0.0197037000, 0.0207055638, 0.0230416830, 0.0284910210, 0.0411408720, 0.0703308600, 0.1374588360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("-0.0023018814, -0.0033491070, -0.0057596670, -0.0113025798, -0.0240427152, -0.0532530180, -0.1202594490", \
                        "-0.0023895180, -0.0034340166, -0.0058361076, -0.0113633640, -0.0240675174, -0.0532466802, -0.1202865480", \
                        "-0.0025207146, -0.0035593290, -0.0059484132, -0.0114561990, -0.0241382934, -0.0532987704, -0.1202814648", \
                        "-0.0026886420, -0.0037215522, -0.0060984090, -0.0115800588, -0.0242281260, -0.0533559294, -0.1203130080", \
                        "-0.0028354500, -0.0038693502, -0.0062473770, -0.0117217890, -0.0243428220, -0.0534312972, -0.1203552738", \
                        "-0.0027428940, -0.0037961802, -0.0062088930, -0.0117334170, -0.0243967860, -0.0534922020, -0.1203969042", \
                        "-0.0019058274, -0.0029960298, -0.0054847152, -0.0111463254, -0.0240056172, -0.0532903356, -0.1203086502");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0779842000, 0.0888846000, 0.1132860000, 0.1680490000, 0.2921880000, 0.5758330000, 1.2268600000", \
                        "0.0825842000, 0.0936040000, 0.1183270000, 0.1736600000, 0.2984640000, 0.5827320000, 1.2335200000", \
                        "0.0941149000, 0.1050390000, 0.1297590000, 0.1854390000, 0.3109480000, 0.5959880000, 1.2475100000", \
                        "0.1207500000, 0.1314800000, 0.1558590000, 0.2112720000, 0.3370730000, 0.6229410000, 1.2755100000", \
                        "0.1724310000, 0.1858930000, 0.2141550000, 0.2712870000, 0.3967090000, 0.6828370000, 1.3362700000", \
                        "0.2606360000, 0.2803690000, 0.3199120000, 0.3948570000, 0.5352130000, 0.8218740000, 1.4758100000", \
                        "0.4088500000, 0.4392480000, 0.5000220000, 0.6118070000, 0.8042400000, 1.1397100000, 1.7988500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0433130000, 0.0477401000, 0.0575533000, 0.0791102000, 0.1268570000, 0.2342840000, 0.4793230000", \
                        "0.0475654000, 0.0520127000, 0.0618476000, 0.0834548000, 0.1312700000, 0.2388020000, 0.4834930000", \
                        "0.0578702000, 0.0623133000, 0.0721691000, 0.0938362000, 0.1417410000, 0.2494220000, 0.4944540000", \
                        "0.0817535000, 0.0867217000, 0.0970744000, 0.1182780000, 0.1661670000, 0.2739380000, 0.5192150000", \
                        "0.1142790000, 0.1217550000, 0.1373400000, 0.1678030000, 0.2232060000, 0.3307730000, 0.5760080000", \
                        "0.1478040000, 0.1592140000, 0.1830880000, 0.2298960000, 0.3146560000, 0.4577730000, 0.7076280000", \
                        "0.1612630000, 0.1787300000, 0.2152900000, 0.2874480000, 0.4186380000, 0.6391330000, 0.9909870000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0926428000, 0.1070710000, 0.1400180000, 0.2149890000, 0.3859670000, 0.7775210000, 1.6757500000", \
                        "0.0926948000, 0.1071170000, 0.1400550000, 0.2150250000, 0.3859870000, 0.7775320000, 1.6757600000", \
                        "0.0928280000, 0.1072260000, 0.1401410000, 0.2150910000, 0.3860340000, 0.7775610000, 1.6757800000", \
                        "0.0957028000, 0.1091190000, 0.1406960000, 0.2152440000, 0.3861310000, 0.7776210000, 1.6758000000", \
                        "0.1166850000, 0.1276270000, 0.1548800000, 0.2221500000, 0.3865440000, 0.7777480000, 1.6758500000", \
                        "0.1704680000, 0.1819790000, 0.2083060000, 0.2680950000, 0.4114950000, 0.7808050000, 1.6759900000", \
                        "0.2730320000, 0.2867800000, 0.3177180000, 0.3845450000, 0.5264430000, 0.8482740000, 1.6856600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0410305000, 0.0462689000, 0.0582470000, 0.0856756000, 0.1486840000, 0.2936240000, 0.6266270000", \
                        "0.0408871000, 0.0461681000, 0.0581952000, 0.0856564000, 0.1486760000, 0.2936240000, 0.6266150000", \
                        "0.0401333000, 0.0453487000, 0.0574459000, 0.0854894000, 0.1486670000, 0.2936270000, 0.6266270000", \
                        "0.0496469000, 0.0539748000, 0.0640216000, 0.0883461000, 0.1485130000, 0.2936180000, 0.6266220000", \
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
                    values("0.0154535940, 0.0165905838, 0.0191239830, 0.0247812210, 0.0375849720, 0.0668377800, 0.1339092360", \
                        "0.0152081640, 0.0163582038, 0.0189319230, 0.0246640410, 0.0375460920, 0.0668404800, 0.1338714360", \
                        "0.0149533740, 0.0160847478, 0.0186507630, 0.0244230210, 0.0373927320, 0.0667744200, 0.1338660360", \
                        "0.0148089420, 0.0159028758, 0.0184090230, 0.0241321410, 0.0371279520, 0.0666061200, 0.1338030360", \
                        "0.0148698000, 0.0159280758, 0.0183651030, 0.0239768010, 0.0368665920, 0.0663433200, 0.1336392360", \
                        "0.0153034920, 0.0163241838, 0.0186882030, 0.0241710210, 0.0368721720, 0.0661635000, 0.1334124360", \
                        "0.0165733380, 0.0175368438, 0.0197970030, 0.0251113410, 0.0375531120, 0.0664999200, 0.1334214360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("-0.0019655712, -0.0029898702, -0.0053646120, -0.0108670248, -0.0235526904, -0.0527109894, -0.1196475642", \
                        "-0.0020075742, -0.0030223944, -0.0053776332, -0.0108478350, -0.0235052298, -0.0526641570, -0.1196867196", \
                        "-0.0021433356, -0.0031477464, -0.0054797328, -0.0109098198, -0.0235180494, -0.0526275000, -0.1195898634", \
                        "-0.0023843214, -0.0033848388, -0.0057010518, -0.0110887758, -0.0236307600, -0.0526758372, -0.1195840422", \
                        "-0.0026069796, -0.0036222228, -0.0059573466, -0.0113474520, -0.0238441770, -0.0528088446, -0.1196472906", \
                        "-0.0025137306, -0.0035660160, -0.0059698764, -0.0114584868, -0.0240321114, -0.0529888482, -0.1197624870", \
                        "-0.0015545016, -0.0026693874, -0.0051943194, -0.0108869400, -0.0237348684, -0.0529325406, -0.1198046268");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0632806000, 0.0743871000, 0.0990499000, 0.1540010000, 0.2781830000, 0.5617400000, 1.2125700000", \
                        "0.0664500000, 0.0776696000, 0.1027010000, 0.1583420000, 0.2832840000, 0.5674650000, 1.2179900000", \
                        "0.0768111000, 0.0878412000, 0.1127820000, 0.1687810000, 0.2945560000, 0.5796350000, 1.2309800000", \
                        "0.1053370000, 0.1157440000, 0.1400140000, 0.1954900000, 0.3214700000, 0.6074490000, 1.2598600000", \
                        "0.1600290000, 0.1752500000, 0.2055190000, 0.2621810000, 0.3869490000, 0.6727970000, 1.3260700000", \
                        "0.2480100000, 0.2711010000, 0.3170520000, 0.4011550000, 0.5443580000, 0.8278060000, 1.4802900000", \
                        "0.3975610000, 0.4311780000, 0.4992640000, 0.6262340000, 0.8430850000, 1.1922500000, 1.8417400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0342817000, 0.0386501000, 0.0482783000, 0.0694372000, 0.1165300000, 0.2231060000, 0.4670380000", \
                        "0.0388395000, 0.0432349000, 0.0529285000, 0.0742098000, 0.1214690000, 0.2282180000, 0.4717630000", \
                        "0.0495441000, 0.0537813000, 0.0634006000, 0.0847641000, 0.1322030000, 0.2392010000, 0.4831910000", \
                        "0.0702106000, 0.0758338000, 0.0873278000, 0.1092250000, 0.1565870000, 0.2637730000, 0.5080890000", \
                        "0.0944583000, 0.1030630000, 0.1206620000, 0.1540360000, 0.2126340000, 0.3204330000, 0.5648090000", \
                        "0.1146890000, 0.1279040000, 0.1550520000, 0.2066910000, 0.2970430000, 0.4451090000, 0.6961810000", \
                        "0.1074980000, 0.1277430000, 0.1694580000, 0.2492500000, 0.3893950000, 0.6182350000, 0.9762440000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0925938000, 0.1070450000, 0.1400090000, 0.2149960000, 0.3859800000, 0.7775410000, 1.6757600000", \
                        "0.0925866000, 0.1070610000, 0.1400410000, 0.2150260000, 0.3859990000, 0.7775490000, 1.6757600000", \
                        "0.0922838000, 0.1069610000, 0.1400860000, 0.2150890000, 0.3860420000, 0.7775770000, 1.6757800000", \
                        "0.0981721000, 0.1106000000, 0.1408470000, 0.2151620000, 0.3861430000, 0.7776330000, 1.6758100000", \
                        "0.1325580000, 0.1413790000, 0.1647630000, 0.2258160000, 0.3863070000, 0.7777460000, 1.6758600000", \
                        "0.1975900000, 0.2108950000, 0.2392350000, 0.2960520000, 0.4245860000, 0.7804710000, 1.6759800000", \
                        "0.3070150000, 0.3261980000, 0.3669500000, 0.4467500000, 0.5924010000, 0.8828640000, 1.6858400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0326068000, 0.0378131000, 0.0497863000, 0.0772266000, 0.1402260000, 0.2848910000, 0.6170840000", \
                        "0.0322912000, 0.0376235000, 0.0496878000, 0.0772080000, 0.1402210000, 0.2848950000, 0.6170970000", \
                        "0.0326272000, 0.0375228000, 0.0491608000, 0.0769178000, 0.1402020000, 0.2848890000, 0.6170820000", \
                        "0.0439993000, 0.0488154000, 0.0584182000, 0.0814929000, 0.1403280000, 0.2848900000, 0.6170960000", \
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
                    values("0.0229017600, 0.0239651838, 0.0264022830, 0.0319803210, 0.0447351120, 0.0739618200, 0.1410138360", \
                        "0.0228043800, 0.0238750038, 0.0263241630, 0.0319268610, 0.0447133320, 0.0739438200, 0.1408878360", \
                        "0.0226785600, 0.0237531438, 0.0262114830, 0.0318381210, 0.0446667120, 0.0739675800, 0.1410354360", \
                        "0.0225703800, 0.0236406438, 0.0260943030, 0.0317177010, 0.0445653720, 0.0739143000, 0.1410642360", \
                        "0.0225262800, 0.0235909638, 0.0260323830, 0.0316296810, 0.0444562920, 0.0738135000, 0.1410102360", \
                        "0.0225898200, 0.0236467638, 0.0260745030, 0.0316439010, 0.0444233520, 0.0737298000, 0.1409184360", \
                        "0.0231184800, 0.0241504038, 0.0265290030, 0.0320179410, 0.0446857920, 0.0738581400, 0.1409202360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("-0.0022750326, -0.0033237864, -0.0057374550, -0.0112812516, -0.0240214230, -0.0532326240, -0.1202437404", \
                        "-0.0023471388, -0.0033940278, -0.0058001328, -0.0113315616, -0.0240397794, -0.0532232514, -0.1202680746", \
                        "-0.0024458076, -0.0034883730, -0.0058857804, -0.0114034572, -0.0240959088, -0.0532647252, -0.1202542938", \
                        "-0.0025784874, -0.0036156636, -0.0060013548, -0.0114982974, -0.0241643970, -0.0533077632, -0.1202768550", \
                        "-0.0027369360, -0.0037720242, -0.0061514910, -0.0116321130, -0.0242673444, -0.0533729556, -0.1203107040", \
                        "-0.0028307160, -0.0038707722, -0.0062606610, -0.0117521370, -0.0243840960, -0.0534629880, -0.1203649074", \
                        "-0.0025707186, -0.0036275526, -0.0060516558, -0.0116019900, -0.0243122220, -0.0534553488, -0.1203783030");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.1305030000, 0.1412340000, 0.1655380000, 0.2205020000, 0.3448890000, 0.6282640000, 1.2776000000", \
                        "0.1357440000, 0.1465460000, 0.1709770000, 0.2261410000, 0.3507830000, 0.6345000000, 1.2834900000", \
                        "0.1478360000, 0.1586710000, 0.1831900000, 0.2385520000, 0.3635470000, 0.6476690000, 1.2971600000", \
                        "0.1746050000, 0.1854090000, 0.2098970000, 0.2652690000, 0.3904750000, 0.6750490000, 1.3252300000", \
                        "0.2353230000, 0.2463000000, 0.2707210000, 0.3260040000, 0.4511840000, 0.7359660000, 1.3866100000", \
                        "0.3503020000, 0.3647070000, 0.3958000000, 0.4604610000, 0.5911120000, 0.8762750000, 1.5273500000", \
                        "0.5496390000, 0.5708020000, 0.6159110000, 0.7063690000, 0.8778640000, 1.1979200000, 1.8519200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0555884000, 0.0600195000, 0.0698273000, 0.0913953000, 0.1391800000, 0.2467480000, 0.4920280000", \
                        "0.0604262000, 0.0648644000, 0.0746900000, 0.0962797000, 0.1440820000, 0.2516020000, 0.4962760000", \
                        "0.0705629000, 0.0750184000, 0.0848838000, 0.1065300000, 0.1544240000, 0.2621360000, 0.5072330000", \
                        "0.0907778000, 0.0954504000, 0.1055830000, 0.1272740000, 0.1752890000, 0.2831460000, 0.5285910000", \
                        "0.1234700000, 0.1295250000, 0.1423330000, 0.1684310000, 0.2206610000, 0.3293640000, 0.5751470000", \
                        "0.1626130000, 0.1717960000, 0.1911820000, 0.2295320000, 0.3003860000, 0.4291400000, 0.6810190000", \
                        "0.1856590000, 0.2004000000, 0.2314430000, 0.2925590000, 0.4033830000, 0.5904890000, 0.9033610000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.1101420000, 0.1244160000, 0.1570260000, 0.2316020000, 0.4021190000, 0.7928660000, 1.6889300000", \
                        "0.1101420000, 0.1244170000, 0.1570300000, 0.2316020000, 0.4021210000, 0.7928660000, 1.6889300000", \
                        "0.1101340000, 0.1244120000, 0.1570300000, 0.2316050000, 0.4021220000, 0.7928680000, 1.6889200000", \
                        "0.1100540000, 0.1243520000, 0.1570030000, 0.2315940000, 0.4021280000, 0.7928690000, 1.6889300000", \
                        "0.1195580000, 0.1325830000, 0.1628290000, 0.2337640000, 0.4021030000, 0.7928780000, 1.6889300000", \
                        "0.1610900000, 0.1743140000, 0.2035520000, 0.2672740000, 0.4191630000, 0.7941190000, 1.6889400000", \
                        "0.2488180000, 0.2651960000, 0.3002890000, 0.3726700000, 0.5214590000, 0.8527410000, 1.6962900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0412280000, 0.0464568000, 0.0583879000, 0.0857454000, 0.1487030000, 0.2936180000, 0.6266120000", \
                        "0.0412260000, 0.0464404000, 0.0583991000, 0.0857481000, 0.1486990000, 0.2936090000, 0.6266270000", \
                        "0.0410399000, 0.0463134000, 0.0583212000, 0.0857423000, 0.1487010000, 0.2936130000, 0.6266220000", \
                        "0.0445027000, 0.0493037000, 0.0605500000, 0.0868429000, 0.1487460000, 0.2936230000, 0.6266220000", \
                        "0.0613448000, 0.0664694000, 0.0777346000, 0.1024450000, 0.1581890000, 0.2957740000, 0.6266280000", \
                        "0.0993444000, 0.1059610000, 0.1200170000, 0.1486590000, 0.2064210000, 0.3296010000, 0.6358620000", \
                        "0.1721320000, 0.1817990000, 0.2022110000, 0.2420170000, 0.3154130000, 0.4511680000, 0.7293560000");
                }
            }
            internal_power () {
                related_pin : "B2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0190881000, 0.0201551238, 0.0225960030, 0.0281796210, 0.0409434120, 0.0701908200, 0.1372842360", \
                        "0.0189277200, 0.0200039238, 0.0224617230, 0.0280732410, 0.0408660120, 0.0701211600, 0.1371600360", \
                        "0.0187275600, 0.0198075438, 0.0222768630, 0.0279152010, 0.0407524320, 0.0700538400, 0.1371240360", \
                        "0.0185682600, 0.0196403238, 0.0220981230, 0.0277299810, 0.0405893520, 0.0699442200, 0.1370826360", \
                        "0.0185659200, 0.0196234038, 0.0220529430, 0.0276344010, 0.0404471520, 0.0697989600, 0.1369890360", \
                        "0.0188964000, 0.0199342638, 0.0223229430, 0.0278289810, 0.0405259920, 0.0697548600, 0.1368936360", \
                        "0.0199987200, 0.0210070638, 0.0233349030, 0.0287252010, 0.0412274520, 0.0701901000, 0.1370574360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("-0.0019164402, -0.0029493864, -0.0053370144, -0.0108515178, -0.0235453464, -0.0527094594, -0.1196522712", \
                        "-0.0019426392, -0.0029666520, -0.0053366310, -0.0108238518, -0.0234954576, -0.0526614948, -0.1196877312", \
                        "-0.0020568816, -0.0030703518, -0.0054184014, -0.0108712962, -0.0235010304, -0.0526256244, -0.1195959582", \
                        "-0.0022920516, -0.0032963328, -0.0056224422, -0.0110296782, -0.0235979370, -0.0526651236, -0.1195874442", \
                        "-0.0025753302, -0.0035851698, -0.0059137182, -0.0113018328, -0.0238084758, -0.0527918796, -0.1196467488", \
                        "-0.0027211680, -0.0037514142, -0.0061170750, -0.0115535232, -0.0240786720, -0.0530093736, -0.1197773406", \
                        "-0.0023798250, -0.0034465104, -0.0058823388, -0.0114354360, -0.0241110918, -0.0531523872, -0.1199223558");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.1167300000, 0.1274960000, 0.1518390000, 0.2068160000, 0.3311650000, 0.6144280000, 1.2635700000", \
                        "0.1206470000, 0.1314990000, 0.1560140000, 0.2112580000, 0.3359130000, 0.6194920000, 1.2682400000", \
                        "0.1314380000, 0.1423260000, 0.1669490000, 0.2224550000, 0.3475630000, 0.6316720000, 1.2809900000", \
                        "0.1592740000, 0.1700900000, 0.1946050000, 0.2500540000, 0.3753750000, 0.6600160000, 1.3100500000", \
                        "0.2273840000, 0.2380890000, 0.2620870000, 0.3169850000, 0.4417940000, 0.7263740000, 1.3768900000", \
                        "0.3531600000, 0.3691820000, 0.4031660000, 0.4710030000, 0.5993950000, 0.8824190000, 1.5322100000", \
                        "0.5572070000, 0.5812530000, 0.6324540000, 0.7349210000, 0.9241550000, 1.2489200000, 1.8948700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0472786000, 0.0516767000, 0.0613678000, 0.0826700000, 0.1301170000, 0.2375700000, 0.4834070000", \
                        "0.0523390000, 0.0567686000, 0.0665269000, 0.0879282000, 0.1354820000, 0.2429490000, 0.4881470000", \
                        "0.0624646000, 0.0669265000, 0.0767609000, 0.0982948000, 0.1460360000, 0.2537810000, 0.4994880000", \
                        "0.0814712000, 0.0864011000, 0.0969460000, 0.1188900000, 0.1668730000, 0.2748730000, 0.5210000000", \
                        "0.1092010000, 0.1159870000, 0.1300590000, 0.1578190000, 0.2116110000, 0.3210500000, 0.5676560000", \
                        "0.1378710000, 0.1484370000, 0.1702980000, 0.2123550000, 0.2875950000, 0.4197780000, 0.6736360000", \
                        "0.1429710000, 0.1600700000, 0.1953950000, 0.2630280000, 0.3818600000, 0.5766290000, 0.8951190000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.1101410000, 0.1244170000, 0.1570300000, 0.2316000000, 0.4021190000, 0.7928650000, 1.6889200000", \
                        "0.1101430000, 0.1244150000, 0.1570290000, 0.2316010000, 0.4021210000, 0.7928640000, 1.6889200000", \
                        "0.1101190000, 0.1244020000, 0.1570280000, 0.2316030000, 0.4021220000, 0.7928660000, 1.6889200000", \
                        "0.1094210000, 0.1238590000, 0.1568860000, 0.2315840000, 0.4021230000, 0.7928710000, 1.6889300000", \
                        "0.1254280000, 0.1374360000, 0.1657970000, 0.2342360000, 0.4020730000, 0.7928740000, 1.6889300000", \
                        "0.1830760000, 0.1974720000, 0.2275800000, 0.2867650000, 0.4270040000, 0.7934690000, 1.6889400000", \
                        "0.2819960000, 0.3031810000, 0.3468150000, 0.4299420000, 0.5797520000, 0.8812920000, 1.6956700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0337246000, 0.0388893000, 0.0507707000, 0.0781555000, 0.1413490000, 0.2868330000, 0.6210110000", \
                        "0.0337189000, 0.0388812000, 0.0507599000, 0.0781565000, 0.1413490000, 0.2868300000, 0.6210250000", \
                        "0.0335893000, 0.0387810000, 0.0506955000, 0.0781496000, 0.1413570000, 0.2868400000, 0.6210110000", \
                        "0.0386517000, 0.0431892000, 0.0539282000, 0.0797880000, 0.1415090000, 0.2868430000, 0.6210320000", \
                        "0.0562872000, 0.0613878000, 0.0726097000, 0.0971724000, 0.1522010000, 0.2893310000, 0.6210420000", \
                        "0.0944448000, 0.1012550000, 0.1156680000, 0.1446470000, 0.2023510000, 0.3249410000, 0.6306960000", \
                        "0.1675990000, 0.1775950000, 0.1984350000, 0.2389700000, 0.3128050000, 0.4485280000, 0.7263290000");
                }
            }
        }
    }
}
