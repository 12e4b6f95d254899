/* nor2_1 at tt_025C_1v80: written by tcl/char.tcl from ngspice runs on nor2_1.rc.spice (nor2_1); do not edit. */
library ("dulab_nor2_1__tt_025C_1v80") {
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
    cell ("nor2_1") {
        leakage_power () {
            value : 4.082652e-04;
            when : "!A&!B";
        }
        leakage_power () {
            value : 2.707778e-03;
            when : "!A&B";
        }
        leakage_power () {
            value : 1.255597e-04;
            when : "A&!B";
        }
        leakage_power () {
            value : 2.700734e-03;
            when : "A&B";
        }
        area : 5.0048000000;
        cell_footprint : "dulab__nor2";
        cell_leakage_power : 1.485584e-03;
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
            capacitance : 0.0025981917;
            rise_capacitance : 0.0025989167;
            fall_capacitance : 0.0025974667;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0019242540, -0.0021149280, -0.0023036400, -0.0024361740, -0.0025257240, -0.0025907220, -0.0026407620");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0019863180, 0.0021101040, 0.0022908060, 0.0024278220, 0.0025210440, 0.0025869420, 0.0026374500");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0027111722;
            rise_capacitance : 0.0027113944;
            fall_capacitance : 0.0027109500;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0000601981, -0.0000603459, -0.0000603833, -0.0000603932, -0.0000603949, -0.0000603927, -0.0000603902");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0000593347, 0.0000603315, 0.0000601454, 0.0000602410, 0.0000603704, 0.0000603535, 0.0000603554");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A | B)";
            max_capacitance : 0.0651163380;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0143067240, 0.0154717524, 0.0181548720, 0.0243633942, 0.0388491120, 0.0729031320, 0.1531430100", \
                        "0.0141390900, 0.0153007344, 0.0180051120, 0.0242678142, 0.0388233720, 0.0729130320, 0.1531016100", \
                        "0.0140050800, 0.0151497504, 0.0178330320, 0.0241032942, 0.0387259920, 0.0729270720, 0.1532582100", \
                        "0.0139172760, 0.0150482844, 0.0177036120, 0.0239348142, 0.0385508520, 0.0728134920, 0.1532816100", \
                        "0.0138619980, 0.0149853924, 0.0176242320, 0.0238223142, 0.0383875920, 0.0726361920, 0.1531718100", \
                        "0.0139281840, 0.0150325884, 0.0176418720, 0.0237981942, 0.0383071320, 0.0724869720, 0.1529990100", \
                        "0.0146653380, 0.0156993984, 0.0181928520, 0.0241956342, 0.0385378920, 0.0725533920, 0.1529234100");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("-0.0023712156, -0.0034678386, -0.0060616350, -0.0121947462, -0.0266645574, -0.0607602708, -0.1411097022", \
                        "-0.0024747030, -0.0035639676, -0.0061440732, -0.0122529294, -0.0266922522, -0.0607512114, -0.1411201296", \
                        "-0.0026445240, -0.0037202976, -0.0062753508, -0.0123503004, -0.0267534828, -0.0607894470, -0.1410982902", \
                        "-0.0028478160, -0.0039165156, -0.0064510200, -0.0124872138, -0.0268434396, -0.0608410044, -0.1411266870", \
                        "-0.0029572740, -0.0040388976, -0.0065912220, -0.0126290718, -0.0269543520, -0.0609070230, -0.1411614594", \
                        "-0.0027197640, -0.0038368296, -0.0064549800, -0.0125862138, -0.0269843940, -0.0609519960, -0.1411892496", \
                        "-0.0016031412, -0.0027746136, -0.0055051110, -0.0118358118, -0.0265051152, -0.0607108410, -0.1410767640");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0699130000, 0.0812957000, 0.1074790000, 0.1678910000, 0.3086850000, 0.6393280000, 1.4187500000", \
                        "0.0745130000, 0.0858759000, 0.1122060000, 0.1730530000, 0.3144280000, 0.6456200000, 1.4247700000", \
                        "0.0865997000, 0.0977915000, 0.1239180000, 0.1848030000, 0.3266710000, 0.6585530000, 1.4385200000", \
                        "0.1136310000, 0.1247760000, 0.1506440000, 0.2111540000, 0.3529500000, 0.6853720000, 1.4663200000", \
                        "0.1632640000, 0.1778760000, 0.2088000000, 0.2718780000, 0.4133850000, 0.7457460000, 1.5272500000", \
                        "0.2472060000, 0.2690840000, 0.3130480000, 0.3962280000, 0.5531410000, 0.8858780000, 1.6675800000", \
                        "0.3905140000, 0.4238990000, 0.4911740000, 0.6150340000, 0.8287990000, 1.2080200000, 1.9923000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0204275000, 0.0231776000, 0.0293243000, 0.0430472000, 0.0742634000, 0.1468150000, 0.3174580000", \
                        "0.0253176000, 0.0280143000, 0.0341337000, 0.0478793000, 0.0791703000, 0.1517760000, 0.3219720000", \
                        "0.0361464000, 0.0392770000, 0.0456410000, 0.0592058000, 0.0905269000, 0.1632850000, 0.3338230000", \
                        "0.0509389000, 0.0557572000, 0.0655937000, 0.0840838000, 0.1169640000, 0.1896920000, 0.3604910000", \
                        "0.0671231000, 0.0746594000, 0.0901166000, 0.1191370000, 0.1691690000, 0.2509730000, 0.4215400000", \
                        "0.0763263000, 0.0881393000, 0.1125290000, 0.1584990000, 0.2375300000, 0.3646570000, 0.5631200000", \
                        "0.0531062000, 0.0717418000, 0.1102680000, 0.1831360000, 0.3087250000, 0.5098980000, 0.8193620000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0598523000, 0.0746369000, 0.1094960000, 0.1915920000, 0.3850090000, 0.8410000000, 1.9163500000", \
                        "0.0598556000, 0.0746391000, 0.1094970000, 0.1915950000, 0.3850140000, 0.8410000000, 1.9163500000", \
                        "0.0599122000, 0.0746589000, 0.1095000000, 0.1915950000, 0.3850140000, 0.8410010000, 1.9163400000", \
                        "0.0634971000, 0.0770680000, 0.1100920000, 0.1916050000, 0.3850120000, 0.8409990000, 1.9163500000", \
                        "0.0835056000, 0.0963623000, 0.1249610000, 0.1983510000, 0.3850960000, 0.8410010000, 1.9163500000", \
                        "0.1279870000, 0.1421720000, 0.1736560000, 0.2430380000, 0.4076620000, 0.8422460000, 1.9163600000", \
                        "0.2099080000, 0.2289200000, 0.2695430000, 0.3514710000, 0.5182390000, 0.9005930000, 1.9199900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0164688000, 0.0196001000, 0.0269123000, 0.0441140000, 0.0849072000, 0.1815570000, 0.4097970000", \
                        "0.0161983000, 0.0192488000, 0.0266916000, 0.0440609000, 0.0849052000, 0.1815470000, 0.4097980000", \
                        "0.0209047000, 0.0231921000, 0.0291638000, 0.0446432000, 0.0848701000, 0.1815600000, 0.4097720000", \
                        "0.0328170000, 0.0362289000, 0.0432181000, 0.0565869000, 0.0896194000, 0.1815540000, 0.4098090000", \
                        "0.0541615000, 0.0593807000, 0.0698352000, 0.0892581000, 0.1234950000, 0.1970300000, 0.4099210000", \
                        "0.0920083000, 0.1003420000, 0.1168340000, 0.1466250000, 0.1968560000, 0.2800320000, 0.4499180000", \
                        "0.1592620000, 0.1729950000, 0.1998560000, 0.2473750000, 0.3250330000, 0.4480410000, 0.6452760000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0106101180, 0.0118014084, 0.0145231920, 0.0207682542, 0.0352901520, 0.0693857520, 0.1497392100", \
                        "0.0103557960, 0.0115414704, 0.0142837920, 0.0205895142, 0.0351841320, 0.0693204120, 0.1496222100", \
                        "0.0101658780, 0.0113239584, 0.0140330520, 0.0203420142, 0.0350008920, 0.0692201520, 0.1495862100", \
                        "0.0100874880, 0.0112155984, 0.0138719520, 0.0201161142, 0.0347586120, 0.0690453720, 0.1495142100", \
                        "0.0101782800, 0.0112766364, 0.0138777120, 0.0200345742, 0.0345742920, 0.0688212720, 0.1493612100", \
                        "0.0106156440, 0.0116788284, 0.0142130520, 0.0202570542, 0.0346396320, 0.0687197520, 0.1491812100", \
                        "0.0119205360, 0.0129181104, 0.0153396720, 0.0212103342, 0.0353423520, 0.0691062120, 0.1492622100");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("-0.0021063780, -0.0031533714, -0.0056853972, -0.0117579078, -0.0261723402, -0.0601933032, -0.1404348750", \
                        "-0.0022415328, -0.0032578902, -0.0057398436, -0.0117566010, -0.0261302832, -0.0601664922, -0.1405332810", \
                        "-0.0024758118, -0.0034744050, -0.0059074740, -0.0118478466, -0.0261494280, -0.0601268292, -0.1404217386", \
                        "-0.0027355860, -0.0037493136, -0.0061792272, -0.0120622806, -0.0262716300, -0.0601736076, -0.1404109890", \
                        "-0.0028305720, -0.0038952936, -0.0063987480, -0.0123258078, -0.0264889404, -0.0602989974, -0.1404648504", \
                        "-0.0024886512, -0.0036227196, -0.0062542152, -0.0123608034, -0.0266554098, -0.0604621170, -0.1405613124", \
                        "-0.0011331324, -0.0023639868, -0.0051815214, -0.0115912710, -0.0262680480, -0.0603723888, -0.1405747890");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0569428000, 0.0685742000, 0.0950890000, 0.1557750000, 0.2966910000, 0.6272790000, 1.4067700000", \
                        "0.0600338000, 0.0716162000, 0.0983019000, 0.1595440000, 0.3011630000, 0.6323330000, 1.4113100000", \
                        "0.0710298000, 0.0823339000, 0.1086940000, 0.1699480000, 0.3121790000, 0.6442080000, 1.4240500000", \
                        "0.1001960000, 0.1110430000, 0.1367530000, 0.1973190000, 0.3393400000, 0.6719830000, 1.4528700000", \
                        "0.1519820000, 0.1687290000, 0.2021710000, 0.2648100000, 0.4056060000, 0.7377250000, 1.5191800000", \
                        "0.2359630000, 0.2613640000, 0.3122030000, 0.4051550000, 0.5636000000, 0.8934670000, 1.6738100000", \
                        "0.3811510000, 0.4178240000, 0.4928200000, 0.6330430000, 0.8724380000, 1.2598600000, 2.0357100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0173404000, 0.0198551000, 0.0255735000, 0.0387204000, 0.0693648000, 0.1414640000, 0.3117750000", \
                        "0.0221448000, 0.0246903000, 0.0304965000, 0.0437659000, 0.0745631000, 0.1467400000, 0.3165600000", \
                        "0.0306985000, 0.0343727000, 0.0415537000, 0.0551203000, 0.0860366000, 0.1584300000, 0.3286220000", \
                        "0.0405365000, 0.0464062000, 0.0578909000, 0.0783012000, 0.1124310000, 0.1848530000, 0.3553470000", \
                        "0.0484642000, 0.0578294000, 0.0761790000, 0.1087610000, 0.1620790000, 0.2460540000, 0.4163560000", \
                        "0.0442769000, 0.0591847000, 0.0883931000, 0.1403410000, 0.2251590000, 0.3567040000, 0.5578440000", \
                        "-0.0004475130, 0.0231971000, 0.0696322000, 0.1523140000, 0.2874760000, 0.4962320000, 0.8108140000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0598056000, 0.0746201000, 0.1094940000, 0.1915950000, 0.3850120000, 0.8409960000, 1.9163400000", \
                        "0.0597594000, 0.0745946000, 0.1094920000, 0.1915940000, 0.3850140000, 0.8409980000, 1.9163400000", \
                        "0.0593284000, 0.0744158000, 0.1094670000, 0.1915920000, 0.3850140000, 0.8410000000, 1.9163500000", \
                        "0.0667760000, 0.0790947000, 0.1105660000, 0.1915650000, 0.3850140000, 0.8410020000, 1.9163400000", \
                        "0.0955569000, 0.1090890000, 0.1350750000, 0.2017970000, 0.3849000000, 0.8410010000, 1.9163500000", \
                        "0.1439100000, 0.1624640000, 0.1995820000, 0.2698040000, 0.4186780000, 0.8415750000, 1.9163600000", \
                        "0.2218610000, 0.2497170000, 0.3055170000, 0.4068270000, 0.5803400000, 0.9283180000, 1.9184800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0116096000, 0.0147158000, 0.0220920000, 0.0394737000, 0.0804504000, 0.1771400000, 0.4051930000", \
                        "0.0120745000, 0.0149340000, 0.0220777000, 0.0394733000, 0.0804637000, 0.1771490000, 0.4051800000", \
                        "0.0179697000, 0.0204726000, 0.0258079000, 0.0406686000, 0.0804612000, 0.1771490000, 0.4052120000", \
                        "0.0296703000, 0.0332393000, 0.0404865000, 0.0542451000, 0.0861258000, 0.1771540000, 0.4052030000", \
                        "0.0510910000, 0.0565341000, 0.0672476000, 0.0869016000, 0.1213360000, 0.1937360000, 0.4053960000", \
                        "0.0895740000, 0.0981618000, 0.1148890000, 0.1447300000, 0.1948600000, 0.2779760000, 0.4464860000", \
                        "0.1601020000, 0.1737320000, 0.2002240000, 0.2469670000, 0.3237610000, 0.4460790000, 0.6430460000");
                }
            }
        }
    }
}
