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
            capacitance : 0.0025981722;
            rise_capacitance : 0.0025989111;
            fall_capacitance : 0.0025974333;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0032304240, -0.0033488280, -0.0034092180, -0.0034382700, -0.0034563420, -0.0034693200, -0.0034791840");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0033092460, 0.0033525540, 0.0034005240, 0.0034328700, 0.0034533180, 0.0034669980, 0.0034774020");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0027111389;
            rise_capacitance : 0.0027113889;
            fall_capacitance : 0.0027108889;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0014453910, -0.0014507676, -0.0014532642, -0.0014543136, -0.0014547816, -0.0014549166, -0.0014550102");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0014622642, 0.0014591664, 0.0014568318, 0.0014560902, 0.0014559624, 0.0014557428, 0.0014556870");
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
                    values("0.0117329040, 0.0128985984, 0.0155785320, 0.0217856142, 0.0362835720, 0.0703564920, 0.1507328100", \
                        "0.0115524180, 0.0127115604, 0.0154145520, 0.0216727542, 0.0362329920, 0.0703512720, 0.1506932100", \
                        "0.0114103260, 0.0125528724, 0.0152318520, 0.0214936542, 0.0361012320, 0.0702794520, 0.1505960100", \
                        "0.0113152320, 0.0124444944, 0.0150959520, 0.0213194142, 0.0359221320, 0.0701656920, 0.1506140100", \
                        "0.0112477500, 0.0123696504, 0.0150050520, 0.0211971942, 0.0357502320, 0.0699815520, 0.1504952100", \
                        "0.0112941180, 0.0123977484, 0.0150050520, 0.0211570542, 0.0356575320, 0.0698227920, 0.1503152100", \
                        "0.0120061080, 0.0130398264, 0.0155324520, 0.0215328942, 0.0358690320, 0.0698749920, 0.1502306100");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0002292012, -0.0008622936, -0.0034491762, -0.0095645358, -0.0240004638, -0.0580599954, -0.1383824754", \
                        "0.0001222110, -0.0009631584, -0.0035363448, -0.0096316974, -0.0240473232, -0.0580656546, -0.1383767946", \
                        "-0.0000447336, -0.0011194218, -0.0036675054, -0.0097330626, -0.0241170480, -0.0581241618, -0.1383912180", \
                        "-0.0002421414, -0.0013074534, -0.0038378376, -0.0098668350, -0.0242071650, -0.0581798358, -0.1384372476", \
                        "-0.0003402234, -0.0014207004, -0.0039700278, -0.0100005912, -0.0243125946, -0.0582459408, -0.1384722180", \
                        "-0.0000843588, -0.0012003750, -0.0038165490, -0.0099430272, -0.0243318294, -0.0582835806, -0.1384987734", \
                        "0.0010575360, -0.0001132956, -0.0028429056, -0.0091709226, -0.0238344930, -0.0580298454, -0.1383790500");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0699129000, 0.0812957000, 0.1074790000, 0.1678910000, 0.3086850000, 0.6393260000, 1.4187200000", \
                        "0.0745096000, 0.0858738000, 0.1122030000, 0.1730510000, 0.3144270000, 0.6456190000, 1.4247700000", \
                        "0.0865996000, 0.0977914000, 0.1239180000, 0.1848030000, 0.3266670000, 0.6585520000, 1.4385100000", \
                        "0.1136310000, 0.1247760000, 0.1506440000, 0.2111540000, 0.3529480000, 0.6853700000, 1.4663100000", \
                        "0.1632640000, 0.1778760000, 0.2088000000, 0.2718780000, 0.4133850000, 0.7457440000, 1.5272500000", \
                        "0.2472060000, 0.2690830000, 0.3130480000, 0.3962270000, 0.5531410000, 0.8858770000, 1.6675800000", \
                        "0.3905140000, 0.4238990000, 0.4911740000, 0.6150330000, 0.8287990000, 1.2080200000, 1.9923000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0204280000, 0.0231776000, 0.0293243000, 0.0430472000, 0.0742634000, 0.1468150000, 0.3174580000", \
                        "0.0253175000, 0.0280143000, 0.0341336000, 0.0478795000, 0.0791703000, 0.1517760000, 0.3219730000", \
                        "0.0361464000, 0.0392771000, 0.0456412000, 0.0592068000, 0.0905272000, 0.1632850000, 0.3338250000", \
                        "0.0509389000, 0.0557572000, 0.0655937000, 0.0840838000, 0.1169640000, 0.1896920000, 0.3604910000", \
                        "0.0671231000, 0.0746594000, 0.0901166000, 0.1191370000, 0.1691690000, 0.2509730000, 0.4215400000", \
                        "0.0763263000, 0.0881393000, 0.1125290000, 0.1584990000, 0.2375300000, 0.3646570000, 0.5631200000", \
                        "0.0531062000, 0.0717418000, 0.1102680000, 0.1831360000, 0.3087250000, 0.5098980000, 0.8193620000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0598523000, 0.0746369000, 0.1094960000, 0.1915900000, 0.3849960000, 0.8409720000, 1.9163400000", \
                        "0.0598555000, 0.0746391000, 0.1094970000, 0.1915940000, 0.3850010000, 0.8409720000, 1.9163400000", \
                        "0.0599122000, 0.0746589000, 0.1095000000, 0.1915940000, 0.3850010000, 0.8409740000, 1.9163400000", \
                        "0.0634972000, 0.0770680000, 0.1100920000, 0.1916050000, 0.3850010000, 0.8409740000, 1.9163400000", \
                        "0.0835056000, 0.0963623000, 0.1249620000, 0.1983510000, 0.3850930000, 0.8409980000, 1.9163500000", \
                        "0.1279880000, 0.1421730000, 0.1736560000, 0.2430380000, 0.4076620000, 0.8422440000, 1.9163600000", \
                        "0.2099090000, 0.2289200000, 0.2695440000, 0.3514710000, 0.5182390000, 0.9005930000, 1.9199900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0164690000, 0.0196001000, 0.0269123000, 0.0441140000, 0.0849072000, 0.1815570000, 0.4097970000", \
                        "0.0161983000, 0.0192487000, 0.0266916000, 0.0440610000, 0.0849052000, 0.1815470000, 0.4097980000", \
                        "0.0209025000, 0.0231921000, 0.0291642000, 0.0446445000, 0.0848702000, 0.1815600000, 0.4097720000", \
                        "0.0328170000, 0.0362289000, 0.0432181000, 0.0565869000, 0.0896198000, 0.1815540000, 0.4098090000", \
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
                    values("0.0097024860, 0.0108945144, 0.0136134720, 0.0198534942, 0.0343613520, 0.0684420120, 0.1487942100", \
                        "0.0094545360, 0.0106394544, 0.0133817940, 0.0196859142, 0.0342745920, 0.0683921520, 0.1486412100", \
                        "0.0092660220, 0.0104236164, 0.0131325660, 0.0194411142, 0.0340985520, 0.0683115120, 0.1486592100", \
                        "0.0091880100, 0.0103158864, 0.0129721500, 0.0192161142, 0.0338578920, 0.0681428520, 0.1486052100", \
                        "0.0092791620, 0.0103776984, 0.0129783600, 0.0191349342, 0.0336741120, 0.0679205520, 0.1484594100", \
                        "0.0097159680, 0.0107792424, 0.0133137360, 0.0193577742, 0.0337396320, 0.0678195720, 0.1482812100", \
                        "0.0110210220, 0.0120186324, 0.0144400320, 0.0203108742, 0.0344434320, 0.0682063920, 0.1483622100");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("-0.0012160530, -0.0022575240, -0.0047831310, -0.0108460998, -0.0252428839, -0.0592568287, -0.1394972467", \
                        "-0.0013409478, -0.0023571666, -0.0048363030, -0.0108484974, -0.0252139685, -0.0592304472, -0.1395550973", \
                        "-0.0015737634, -0.0025728984, -0.0050072310, -0.0109441134, -0.0252430376, -0.0592135225, -0.1394898941", \
                        "-0.0018341100, -0.0028491012, -0.0052770924, -0.0111600900, -0.0253691676, -0.0592681916, -0.1395007304", \
                        "-0.0019307358, -0.0029950812, -0.0054986346, -0.0114251526, -0.0255872286, -0.0593964972, -0.1395602086", \
                        "-0.0015886728, -0.0027225918, -0.0053539398, -0.0114601590, -0.0257546448, -0.0595609848, -0.1396596546", \
                        "-0.0002329722, -0.0014638356, -0.0042812010, -0.0106909857, -0.0253674684, -0.0594718830, -0.1396737918");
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
                        "0.1001960000, 0.1110430000, 0.1367540000, 0.1973190000, 0.3393390000, 0.6719840000, 1.4528700000", \
                        "0.1519820000, 0.1687290000, 0.2021710000, 0.2648100000, 0.4056060000, 0.7377250000, 1.5191800000", \
                        "0.2359630000, 0.2613640000, 0.3122030000, 0.4051550000, 0.5636000000, 0.8934670000, 1.6738100000", \
                        "0.3811510000, 0.4178240000, 0.4928210000, 0.6330450000, 0.8724380000, 1.2598600000, 2.0357100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0173404000, 0.0198551000, 0.0255735000, 0.0387204000, 0.0693648000, 0.1414640000, 0.3117750000", \
                        "0.0221447000, 0.0246903000, 0.0304965000, 0.0437659000, 0.0745631000, 0.1467400000, 0.3165600000", \
                        "0.0306984000, 0.0343728000, 0.0415537000, 0.0551203000, 0.0860366000, 0.1584300000, 0.3286220000", \
                        "0.0405365000, 0.0464062000, 0.0578909000, 0.0783012000, 0.1124310000, 0.1848530000, 0.3553470000", \
                        "0.0484642000, 0.0578294000, 0.0761790000, 0.1087610000, 0.1620790000, 0.2460540000, 0.4163560000", \
                        "0.0442769000, 0.0591847000, 0.0883931000, 0.1403410000, 0.2251590000, 0.3567040000, 0.5578440000", \
                        "-0.0004475130, 0.0231971000, 0.0696322000, 0.1523140000, 0.2874760000, 0.4962320000, 0.8108140000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0598056000, 0.0746201000, 0.1094940000, 0.1915950000, 0.3850120000, 0.8409960000, 1.9163400000", \
                        "0.0597594000, 0.0745946000, 0.1094920000, 0.1915940000, 0.3850140000, 0.8409970000, 1.9163400000", \
                        "0.0593284000, 0.0744158000, 0.1094670000, 0.1915920000, 0.3850140000, 0.8410000000, 1.9163500000", \
                        "0.0667757000, 0.0790947000, 0.1105660000, 0.1915650000, 0.3850130000, 0.8410030000, 1.9163400000", \
                        "0.0955569000, 0.1090890000, 0.1350750000, 0.2017970000, 0.3849000000, 0.8410010000, 1.9163500000", \
                        "0.1439100000, 0.1624640000, 0.1995820000, 0.2698040000, 0.4186780000, 0.8415750000, 1.9163600000", \
                        "0.2218610000, 0.2497170000, 0.3055160000, 0.4068250000, 0.5803400000, 0.9283180000, 1.9184800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0116086000, 0.0147158000, 0.0220920000, 0.0394737000, 0.0804504000, 0.1771400000, 0.4051930000", \
                        "0.0120735000, 0.0149340000, 0.0220777000, 0.0394733000, 0.0804637000, 0.1771490000, 0.4051800000", \
                        "0.0179688000, 0.0204717000, 0.0258079000, 0.0406686000, 0.0804612000, 0.1771490000, 0.4052120000", \
                        "0.0296701000, 0.0332393000, 0.0404865000, 0.0542451000, 0.0861258000, 0.1771540000, 0.4052030000", \
                        "0.0510910000, 0.0565341000, 0.0672476000, 0.0869016000, 0.1213360000, 0.1937360000, 0.4053960000", \
                        "0.0895740000, 0.0981618000, 0.1148890000, 0.1447300000, 0.1948600000, 0.2779760000, 0.4464860000", \
                        "0.1601020000, 0.1737320000, 0.2002240000, 0.2469670000, 0.3237610000, 0.4460790000, 0.6430460000");
                }
            }
        }
    }
}
