/* oai22_1 at ss_n40C_1v60: written by tcl/char.tcl from ngspice runs on oai22_1.rc.spice (oai22_1); do not edit. */
library ("dulab_oai22_1__ss_n40C_1v60") {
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
    cell ("oai22_1") {
        leakage_power () {
            value : 1.515670e-08;
            when : "!A1&!A2&!B1&!B2";
        }
        leakage_power () {
            value : 1.806909e-07;
            when : "!A1&!A2&!B1&B2";
        }
        leakage_power () {
            value : 1.806909e-07;
            when : "!A1&!A2&B1&!B2";
        }
        leakage_power () {
            value : 1.806909e-07;
            when : "!A1&!A2&B1&B2";
        }
        leakage_power () {
            value : 1.294835e-07;
            when : "!A1&A2&!B1&!B2";
        }
        leakage_power () {
            value : 7.899184e-04;
            when : "!A1&A2&!B1&B2";
        }
        leakage_power () {
            value : 3.958928e-04;
            when : "!A1&A2&B1&!B2";
        }
        leakage_power () {
            value : 7.899184e-04;
            when : "!A1&A2&B1&B2";
        }
        leakage_power () {
            value : 1.294160e-07;
            when : "A1&!A2&!B1&!B2";
        }
        leakage_power () {
            value : 3.958928e-04;
            when : "A1&!A2&!B1&B2";
        }
        leakage_power () {
            value : 1.869055e-06;
            when : "A1&!A2&B1&!B2";
        }
        leakage_power () {
            value : 3.958944e-04;
            when : "A1&!A2&B1&B2";
        }
        leakage_power () {
            value : 1.319625e-07;
            when : "A1&A2&!B1&!B2";
        }
        leakage_power () {
            value : 7.899184e-04;
            when : "A1&A2&!B1&B2";
        }
        leakage_power () {
            value : 3.958928e-04;
            when : "A1&A2&B1&!B2";
        }
        leakage_power () {
            value : 7.899184e-04;
            when : "A1&A2&B1&B2";
        }
        area : 7.5072000000;
        cell_footprint : "dulab__oai22";
        cell_leakage_power : 2.966290e-04;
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
            capacitance : 0.0023379656;
            rise_capacitance : 0.0023391812;
            fall_capacitance : 0.0023367500;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0000189278, 0.0000317048, 0.0000486291, 0.0000770299, 0.0001308702, 0.0002110432, 0.0003065808");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0029444480, 0.0029632320, 0.0029660000, 0.0029670720, 0.0029653440, 0.0029630560, 0.0029608640");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0024703437;
            rise_capacitance : 0.0024710500;
            fall_capacitance : 0.0024696375;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0000627234, 0.0000666418, 0.0000804995, 0.0001069954, 0.0001600176, 0.0002395328, 0.0003347056");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0029341600, 0.0029394400, 0.0029389280, 0.0029385280, 0.0029366720, 0.0029344160, 0.0029318560");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0022039719;
            rise_capacitance : 0.0022148813;
            fall_capacitance : 0.0021930625;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0024673120, -0.0024546240, -0.0024502240, -0.0024492640, -0.0024487360, -0.0024485280, -0.0024484320");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0024189280, 0.0024392160, 0.0024434400, 0.0024462720, 0.0024470720, 0.0024475360, 0.0024477760");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B2") {
            direction : "input";
            capacitance : 0.0023097531;
            rise_capacitance : 0.0023201437;
            fall_capacitance : 0.0022993625;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0023980320, -0.0023966720, -0.0023960960, -0.0023971840, -0.0023970080, -0.0023972000, -0.0023973600");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0023890080, 0.0023953440, 0.0023955200, 0.0023957440, 0.0023956960, 0.0023959200, 0.0023960960");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 | A2) & (B1 | B2))";
            max_capacitance : 0.0313468008;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0092203360, 0.0101846976, 0.0125160000, 0.0181545280, 0.0318736640, 0.0654765440, 0.1474720000", \
                        "0.0091029600, 0.0100830336, 0.0124500800, 0.0181442880, 0.0319554240, 0.0656176640, 0.1476240000", \
                        "0.0089277120, 0.0099019616, 0.0122707200, 0.0180063680, 0.0318891840, 0.0656339840, 0.1477824000", \
                        "0.0088083840, 0.0097625536, 0.0120970400, 0.0178038080, 0.0317119040, 0.0655658240, 0.1479216000", \
                        "0.0087522720, 0.0096963936, 0.0120069440, 0.0176636480, 0.0315125440, 0.0654023040, 0.1481072000", \
                        "0.0087273280, 0.0096667136, 0.0119674560, 0.0175996480, 0.0313986240, 0.0652194240, 0.1481088000", \
                        "0.0087136960, 0.0096508736, 0.0119461440, 0.0175694080, 0.0313477440, 0.0651207040, 0.1479536000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0016488800, 0.0007237536, -0.0015467040, -0.0071208640, -0.0208243840, -0.0545212320, -0.1371822720", \
                        "0.0016016000, 0.0006774176, -0.0015925440, -0.0071672640, -0.0208685280, -0.0545248960, -0.1371336640", \
                        "0.0015366560, 0.0006147136, -0.0016491520, -0.0072183680, -0.0209151360, -0.0545741280, -0.1372355520", \
                        "0.0014502720, 0.0005341856, -0.0017206880, -0.0072741280, -0.0209551040, -0.0546027520, -0.1372649920", \
                        "0.0013477280, 0.0004330176, -0.0018163840, -0.0073556480, -0.0210109920, -0.0546351360, -0.1372834560", \
                        "0.0012888480, 0.0003692096, -0.0018892480, -0.0074397120, -0.0210933280, -0.0546939680, -0.1373151520", \
                        "0.0012956960, 0.0003714496, -0.0018966720, -0.0074670880, -0.0211514240, -0.0547720640, -0.1373782560");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1478190000, 0.1723120000, 0.2313110000, 0.3739390000, 0.7214440000, 1.5720300000, 3.6585500000", \
                        "0.1558130000, 0.1806660000, 0.2404860000, 0.3843260000, 0.7329610000, 1.5844500000, 3.6709600000", \
                        "0.1828950000, 0.2075600000, 0.2674490000, 0.4122410000, 0.7625370000, 1.6156600000, 3.7034300000", \
                        "0.2634300000, 0.2876310000, 0.3466910000, 0.4907760000, 0.8417410000, 1.6968300000, 3.7868600000", \
                        "0.4823770000, 0.5093300000, 0.5695050000, 0.7125070000, 1.0620600000, 1.9171900000, 4.0090800000", \
                        "1.0166700000, 1.0587100000, 1.1478800000, 1.3267900000, 1.6873700000, 2.5416600000, 4.6333800000", \
                        "2.2817200000, 2.3644000000, 2.5318200000, 2.8362600000, 3.3597000000, 4.3032900000, 6.3981500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0478968000, 0.0541952000, 0.0690428000, 0.1039280000, 0.1869790000, 0.3881780000, 0.8804370000", \
                        "0.0555774000, 0.0618849000, 0.0767539000, 0.1116860000, 0.1948600000, 0.3961590000, 0.8873730000", \
                        "0.0779981000, 0.0841888000, 0.0989824000, 0.1339370000, 0.2171980000, 0.4187500000, 0.9107680000", \
                        "0.1359190000, 0.1440740000, 0.1617680000, 0.1975300000, 0.2804760000, 0.4820800000, 0.9745130000", \
                        "0.2388770000, 0.2531080000, 0.2839030000, 0.3449860000, 0.4559290000, 0.6611360000, 1.1532100000", \
                        "0.4090760000, 0.4353500000, 0.4918590000, 0.6025040000, 0.7989060000, 1.1240500000, 1.6590400000", \
                        "0.6433940000, 0.6954570000, 0.8063840000, 1.0191900000, 1.3855100000, 1.9706200000, 2.8777800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1332450000, 0.1645360000, 0.2412950000, 0.4291790000, 0.8854030000, 1.9899300000, 4.6912900000", \
                        "0.1332740000, 0.1645660000, 0.2413250000, 0.4292160000, 0.8854480000, 1.9899600000, 4.6913100000", \
                        "0.1333470000, 0.1646350000, 0.2413960000, 0.4293010000, 0.8855680000, 1.9900400000, 4.6913500000", \
                        "0.1336120000, 0.1648370000, 0.2415750000, 0.4295140000, 0.8858700000, 1.9902600000, 4.6914400000", \
                        "0.1549950000, 0.1818950000, 0.2511390000, 0.4306830000, 0.8864890000, 1.9907800000, 4.6916800000", \
                        "0.2519040000, 0.2807800000, 0.3473050000, 0.4999570000, 0.9071450000, 1.9917600000, 4.6922400000", \
                        "0.5217080000, 0.5567280000, 0.6358680000, 0.8059060000, 1.1767200000, 2.0972000000, 4.6933100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0419317000, 0.0492404000, 0.0670123000, 0.1104790000, 0.2173430000, 0.4802070000, 1.1256000000", \
                        "0.0417968000, 0.0491458000, 0.0669723000, 0.1104660000, 0.2173440000, 0.4801930000, 1.1255900000", \
                        "0.0407001000, 0.0479832000, 0.0660424000, 0.1103250000, 0.2173390000, 0.4802110000, 1.1256000000", \
                        "0.0570503000, 0.0640344000, 0.0790349000, 0.1159940000, 0.2171570000, 0.4802120000, 1.1255900000", \
                        "0.1040350000, 0.1152570000, 0.1386660000, 0.1835360000, 0.2672470000, 0.4901740000, 1.1256100000", \
                        "0.2099150000, 0.2296780000, 0.2695140000, 0.3423570000, 0.4675860000, 0.6843930000, 1.1883600000", \
                        "0.4637950000, 0.5003350000, 0.5715880000, 0.6956690000, 0.8990850000, 1.2315500000, 1.7918700000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0091517760, 0.0101279776, 0.0124752000, 0.0181313280, 0.0318874240, 0.0654832640, 0.1474256000", \
                        "0.0089867200, 0.0099794816, 0.0123648000, 0.0180809280, 0.0319019840, 0.0655283840, 0.1474784000", \
                        "0.0087802720, 0.0097630496, 0.0121492800, 0.0179103680, 0.0318135040, 0.0655418240, 0.1476256000", \
                        "0.0086398240, 0.0095999616, 0.0119455840, 0.0176714880, 0.0316064640, 0.0654707840, 0.1477968000", \
                        "0.0085700320, 0.0095184096, 0.0118365440, 0.0175055680, 0.0313733440, 0.0652869440, 0.1479856000", \
                        "0.0085375040, 0.0094795136, 0.0117856960, 0.0174254080, 0.0312368640, 0.0650752640, 0.1479824000", \
                        "0.0085310880, 0.0094678816, 0.0117647520, 0.0173908480, 0.0311743040, 0.0649576640, 0.1478048000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0006713888, -0.0002467632, -0.0025103440, -0.0080863632, -0.0218098208, -0.0554763040, -0.1381251568", \
                        "0.0006647520, -0.0002479744, -0.0025018352, -0.0080663680, -0.0217741952, -0.0554594448, -0.1381732464", \
                        "0.0006103888, -0.0002939104, -0.0025309616, -0.0080722256, -0.0217565744, -0.0554262688, -0.1381207536", \
                        "0.0004551776, -0.0004395024, -0.0026548880, -0.0081572352, -0.0217981824, -0.0554359216, -0.1381136832", \
                        "0.0002466432, -0.0006523936, -0.0028679824, -0.0083477472, -0.0219305280, -0.0555051808, -0.1381428096", \
                        "0.0001101376, -0.0008022496, -0.0030445312, -0.0085606192, -0.0221495840, -0.0556674256, -0.1382310944", \
                        "0.0000631248, -0.0008578576, -0.0031192128, -0.0086752064, -0.0223304096, -0.0558919056, -0.1384121328");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1285830000, 0.1532840000, 0.2124940000, 0.3551450000, 0.7023900000, 1.5526200000, 3.6388600000", \
                        "0.1342080000, 0.1592990000, 0.2194480000, 0.3635310000, 0.7120850000, 1.5632100000, 3.6491600000", \
                        "0.1577370000, 0.1825690000, 0.2427440000, 0.3878870000, 0.7383390000, 1.5912100000, 3.6783600000", \
                        "0.2358470000, 0.2601150000, 0.3193010000, 0.4635760000, 0.8147380000, 1.6697600000, 3.7592100000", \
                        "0.4577890000, 0.4868620000, 0.5475290000, 0.6899900000, 1.0392500000, 1.8942700000, 3.9859100000", \
                        "0.9659710000, 1.0193700000, 1.1277900000, 1.3270000000, 1.6865000000, 2.5381400000, 4.6287500000", \
                        "2.1225700000, 2.2273300000, 2.4354300000, 2.8053800000, 3.4093700000, 4.3705400000, 6.4539600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0398249000, 0.0459308000, 0.0603830000, 0.0946123000, 0.1767880000, 0.3768520000, 0.8672520000", \
                        "0.0478965000, 0.0540293000, 0.0685498000, 0.1028940000, 0.1852340000, 0.3853840000, 0.8747390000", \
                        "0.0708762000, 0.0767528000, 0.0911010000, 0.1255020000, 0.2080310000, 0.4085170000, 0.8986890000", \
                        "0.1235700000, 0.1325930000, 0.1517800000, 0.1891960000, 0.2713800000, 0.4720120000, 0.9626660000", \
                        "0.2136470000, 0.2297770000, 0.2638800000, 0.3294210000, 0.4447030000, 0.6509520000, 1.1413400000", \
                        "0.3575850000, 0.3879860000, 0.4516110000, 0.5716630000, 0.7773030000, 1.1093300000, 1.6469500000", \
                        "0.5344760000, 0.5962840000, 0.7236150000, 0.9572720000, 1.3431500000, 1.9426100000, 2.8583600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1332410000, 0.1645290000, 0.2412870000, 0.4291720000, 0.8854040000, 1.9899700000, 4.6913200000", \
                        "0.1332630000, 0.1645560000, 0.2413150000, 0.4292070000, 0.8854480000, 1.9900000000, 4.6913300000", \
                        "0.1333070000, 0.1646230000, 0.2413900000, 0.4292960000, 0.8855650000, 1.9900800000, 4.6913700000", \
                        "0.1331020000, 0.1642690000, 0.2415290000, 0.4295040000, 0.8858600000, 1.9902900000, 4.6914600000", \
                        "0.1759310000, 0.1978480000, 0.2590340000, 0.4312220000, 0.8864850000, 1.9907900000, 4.6917100000", \
                        "0.3363740000, 0.3633350000, 0.4226570000, 0.5474450000, 0.9173250000, 1.9917600000, 4.6922800000", \
                        "0.7359090000, 0.7683480000, 0.8474560000, 1.0184700000, 1.3479400000, 2.1496800000, 4.6932900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0361446000, 0.0434218000, 0.0611952000, 0.1047290000, 0.2115290000, 0.4738470000, 1.1176000000", \
                        "0.0359125000, 0.0432681000, 0.0611443000, 0.1047100000, 0.2115370000, 0.4738340000, 1.1175900000", \
                        "0.0361696000, 0.0429982000, 0.0603498000, 0.1044910000, 0.2115340000, 0.4738510000, 1.1175900000", \
                        "0.0557778000, 0.0627344000, 0.0778680000, 0.1127690000, 0.2117240000, 0.4738540000, 1.1175800000", \
                        "0.1084280000, 0.1186390000, 0.1401080000, 0.1820490000, 0.2651780000, 0.4853880000, 1.1176000000", \
                        "0.2309840000, 0.2474000000, 0.2816060000, 0.3468830000, 0.4651910000, 0.6810300000, 1.1815700000", \
                        "0.5323490000, 0.5594650000, 0.6145030000, 0.7179040000, 0.9014420000, 1.2274200000, 1.7853900000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0143527200, 0.0152896576, 0.0175862400, 0.0232050880, 0.0369394240, 0.0705647040, 0.1525792000", \
                        "0.0142905280, 0.0152333376, 0.0175416000, 0.0231809280, 0.0369706240, 0.0706363840, 0.1526464000", \
                        "0.0141905760, 0.0151374976, 0.0174526400, 0.0231118080, 0.0369335040, 0.0706531840, 0.1528064000", \
                        "0.0141222560, 0.0150640576, 0.0173728000, 0.0230278080, 0.0368626240, 0.0706547840, 0.1529840000", \
                        "0.0141217440, 0.0150594176, 0.0173580800, 0.0229951680, 0.0368058240, 0.0706304640, 0.1532688000", \
                        "0.0141791840, 0.0151147776, 0.0174075200, 0.0230290880, 0.0368111040, 0.0706037440, 0.1534336000", \
                        "0.0142598720, 0.0151934976, 0.0174828800, 0.0230985280, 0.0368672640, 0.0706291840, 0.1534384000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0016718400, 0.0007453856, -0.0015274560, -0.0071019200, -0.0208058240, -0.0544994720, -0.1371306560", \
                        "0.0016408960, 0.0007156256, -0.0015553920, -0.0071321760, -0.0208323680, -0.0544831680, -0.1370779200", \
                        "0.0015880960, 0.0006644256, -0.0016029120, -0.0071764800, -0.0208767040, -0.0545370080, -0.1371955360", \
                        "0.0015341440, 0.0006139776, -0.0016479360, -0.0072115680, -0.0209032160, -0.0545575040, -0.1372220800", \
                        "0.0014767200, 0.0005575616, -0.0017008800, -0.0072564640, -0.0209327840, -0.0545751360, -0.1372342880", \
                        "0.0014557600, 0.0005327776, -0.0017320800, -0.0072958720, -0.0209733120, -0.0546038720, -0.1372496480", \
                        "0.0014781440, 0.0005530976, -0.0017182240, -0.0072952960, -0.0209936640, -0.0546399520, -0.1372800640");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.2519800000, 0.2765810000, 0.3361210000, 0.4800190000, 0.8291660000, 1.6804600000, 3.7641900000", \
                        "0.2611450000, 0.2858800000, 0.3456710000, 0.4899360000, 0.8394470000, 1.6911400000, 3.7744200000", \
                        "0.2895970000, 0.3144010000, 0.3744050000, 0.5191650000, 0.8694490000, 1.7220700000, 3.8066500000", \
                        "0.3702480000, 0.3949750000, 0.4548640000, 0.5996160000, 0.9503780000, 1.8040700000, 3.8901900000", \
                        "0.5935790000, 0.6182610000, 0.6780050000, 0.8224850000, 1.1728500000, 2.0266300000, 4.1137000000", \
                        "1.1846100000, 1.2163900000, 1.2889700000, 1.4476100000, 1.7996400000, 2.6535200000, 4.7406800000", \
                        "2.6063800000, 2.6609200000, 2.7814500000, 3.0281000000, 3.5030400000, 4.4173400000, 6.5082400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0626803000, 0.0689762000, 0.0838092000, 0.1186700000, 0.2017280000, 0.4030630000, 0.8956940000", \
                        "0.0712698000, 0.0775754000, 0.0924338000, 0.1273500000, 0.2105300000, 0.4118810000, 0.9031020000", \
                        "0.0938432000, 0.1001550000, 0.1150360000, 0.1499960000, 0.2332630000, 0.4348750000, 0.9269790000", \
                        "0.1491580000, 0.1562180000, 0.1722740000, 0.2078650000, 0.2912390000, 0.4930330000, 0.9857300000", \
                        "0.2632130000, 0.2741970000, 0.2983710000, 0.3480630000, 0.4467040000, 0.6527980000, 1.1461500000", \
                        "0.4737230000, 0.4940310000, 0.5382470000, 0.6267410000, 0.7877800000, 1.0677000000, 1.5948300000", \
                        "0.8239310000, 0.8650060000, 0.9537880000, 1.1279300000, 1.4335400000, 1.9263000000, 2.7046700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1910630000, 0.2221880000, 0.2984260000, 0.4871140000, 0.9444260000, 2.0492400000, 4.7469200000", \
                        "0.1910650000, 0.2221900000, 0.2984600000, 0.4871490000, 0.9444720000, 2.0492600000, 4.7469300000", \
                        "0.1910720000, 0.2221970000, 0.2985530000, 0.4872470000, 0.9445990000, 2.0493600000, 4.7469700000", \
                        "0.1910740000, 0.2221980000, 0.2987470000, 0.4874720000, 0.9449140000, 2.0496000000, 4.7470800000", \
                        "0.1966620000, 0.2265760000, 0.3009640000, 0.4878850000, 0.9455750000, 2.0501400000, 4.7473600000", \
                        "0.2782540000, 0.3076750000, 0.3759720000, 0.5365820000, 0.9587780000, 2.0512000000, 4.7479700000", \
                        "0.5214540000, 0.5592320000, 0.6428140000, 0.8215520000, 1.2032900000, 2.1436600000, 4.7491000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0420631000, 0.0493452000, 0.0670805000, 0.1104940000, 0.2173420000, 0.4801960000, 1.1255900000", \
                        "0.0420699000, 0.0493518000, 0.0670928000, 0.1105010000, 0.2173390000, 0.4802080000, 1.1255800000", \
                        "0.0418291000, 0.0491880000, 0.0670200000, 0.1104840000, 0.2173490000, 0.4802000000, 1.1256000000", \
                        "0.0487296000, 0.0555886000, 0.0718421000, 0.1127890000, 0.2173970000, 0.4802210000, 1.1255900000", \
                        "0.0836204000, 0.0912054000, 0.1079790000, 0.1495340000, 0.2428300000, 0.4861580000, 1.1256300000", \
                        "0.1709250000, 0.1837700000, 0.2116490000, 0.2661870000, 0.3745120000, 0.5982150000, 1.1625600000", \
                        "0.3814130000, 0.4039450000, 0.4519940000, 0.5436520000, 0.7027450000, 0.9863920000, 1.5343500000");
                }
            }
            internal_power () {
                related_pin : "B2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0132827040, 0.0142217216, 0.0165216000, 0.0221465280, 0.0359091840, 0.0695523840, 0.1515600000", \
                        "0.0131768000, 0.0141224576, 0.0164350400, 0.0220790080, 0.0358674240, 0.0695183040, 0.1515248000", \
                        "0.0130355200, 0.0139845536, 0.0163057600, 0.0219738880, 0.0358024640, 0.0695199040, 0.1516528000", \
                        "0.0129275840, 0.0138709376, 0.0161833600, 0.0218458880, 0.0356930240, 0.0694973440, 0.1518368000", \
                        "0.0128944640, 0.0138330976, 0.0161344000, 0.0217764480, 0.0355935040, 0.0694312640, 0.1520848000", \
                        "0.0129183040, 0.0138545216, 0.0161492800, 0.0217746880, 0.0355640640, 0.0693655040, 0.1522080000", \
                        "0.0129768000, 0.0139105056, 0.0162009600, 0.0218188480, 0.0355906240, 0.0693591040, 0.1521776000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0007634864, -0.0001578864, -0.0024256688, -0.0080045600, -0.0217276768, -0.0553860592, -0.1380214080", \
                        "0.0007763792, -0.0001406880, -0.0024011792, -0.0079721776, -0.0216815456, -0.0553631648, -0.1380733312", \
                        "0.0007377872, -0.0001733136, -0.0024207744, -0.0079737456, -0.0216658640, -0.0553381648, -0.1380295680", \
                        "0.0006218848, -0.0002813792, -0.0025125824, -0.0080357328, -0.0216944048, -0.0553413376, -0.1380212480", \
                        "0.0004593728, -0.0004466272, -0.0026769360, -0.0081816272, -0.0217952416, -0.0553938784, -0.1380430560", \
                        "0.0003575856, -0.0005590512, -0.0028103776, -0.0083442640, -0.0219637392, -0.0555190208, -0.1381112640", \
                        "0.0003246176, -0.0005971696, -0.0028619840, -0.0084267040, -0.0220993888, -0.0556916464, -0.1382516720");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.2332930000, 0.2579100000, 0.3174310000, 0.4612270000, 0.8101120000, 1.6611500000, 3.7446600000", \
                        "0.2403630000, 0.2651470000, 0.3250080000, 0.4692910000, 0.8186450000, 1.6700000000, 3.7527700000", \
                        "0.2652900000, 0.2901450000, 0.3502510000, 0.4951450000, 0.8454570000, 1.6978200000, 3.7818200000", \
                        "0.3435760000, 0.3683170000, 0.4282340000, 0.5730520000, 0.9238830000, 1.7774600000, 3.8630500000", \
                        "0.5722540000, 0.5968430000, 0.6564210000, 0.8006650000, 1.1507700000, 2.0043900000, 4.0912000000", \
                        "1.1725300000, 1.2084500000, 1.2879100000, 1.4505100000, 1.7988300000, 2.6506600000, 4.7367100000", \
                        "2.5296100000, 2.5957000000, 2.7414700000, 3.0340100000, 3.5658500000, 4.4835500000, 6.5642800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0551686000, 0.0613343000, 0.0759007000, 0.1103550000, 0.1931080000, 0.3946880000, 0.8887920000", \
                        "0.0640498000, 0.0702553000, 0.0848957000, 0.1194660000, 0.2023820000, 0.4039670000, 0.8966830000", \
                        "0.0867652000, 0.0929905000, 0.1076940000, 0.1423900000, 0.2254820000, 0.4273860000, 0.9209760000", \
                        "0.1401100000, 0.1474980000, 0.1640940000, 0.2002280000, 0.2835730000, 0.4857590000, 0.9799910000", \
                        "0.2458030000, 0.2579180000, 0.2841700000, 0.3367650000, 0.4380800000, 0.6456760000, 1.1407100000", \
                        "0.4365350000, 0.4594440000, 0.5085100000, 0.6040520000, 0.7728640000, 1.0589500000, 1.5899400000", \
                        "0.7402770000, 0.7878520000, 0.8885030000, 1.0792400000, 1.4021700000, 1.9096000000, 2.6986800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1910620000, 0.2221890000, 0.2984190000, 0.4871060000, 0.9444180000, 2.0492400000, 4.7469200000", \
                        "0.1910650000, 0.2221920000, 0.2984540000, 0.4871430000, 0.9444630000, 2.0492700000, 4.7469300000", \
                        "0.1910700000, 0.2221980000, 0.2985460000, 0.4872380000, 0.9445880000, 2.0493600000, 4.7469700000", \
                        "0.1910840000, 0.2222060000, 0.2987500000, 0.4874660000, 0.9449040000, 2.0495900000, 4.7470800000", \
                        "0.2019430000, 0.2302850000, 0.3021900000, 0.4878050000, 0.9455690000, 2.0501300000, 4.7473500000", \
                        "0.3387200000, 0.3670920000, 0.4287120000, 0.5672800000, 0.9639050000, 2.0512000000, 4.7479700000", \
                        "0.6921070000, 0.7350500000, 0.8286420000, 1.0133800000, 1.3528000000, 2.1877100000, 4.7490900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0372257000, 0.0444240000, 0.0620978000, 0.1056210000, 0.2129440000, 0.4768520000, 1.1245700000", \
                        "0.0372216000, 0.0444256000, 0.0620894000, 0.1056160000, 0.2129540000, 0.4768510000, 1.1245700000", \
                        "0.0370599000, 0.0442849000, 0.0620289000, 0.1056180000, 0.2129560000, 0.4768520000, 1.1245700000", \
                        "0.0458889000, 0.0526722000, 0.0686184000, 0.1088250000, 0.2131520000, 0.4768650000, 1.1245900000", \
                        "0.0842168000, 0.0918999000, 0.1087290000, 0.1487240000, 0.2411570000, 0.4834400000, 1.1245900000", \
                        "0.1792460000, 0.1917840000, 0.2189140000, 0.2719980000, 0.3755040000, 0.5990930000, 1.1625900000", \
                        "0.4147910000, 0.4349150000, 0.4784200000, 0.5631800000, 0.7141670000, 0.9895970000, 1.5393900000");
                }
            }
        }
    }
}
