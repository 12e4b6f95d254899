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
            capacitance : 0.0023379312;
            rise_capacitance : 0.0023392000;
            fall_capacitance : 0.0023366625;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0007183520, 0.0007406096, 0.0007588112, 0.0007892112, 0.0008445040, 0.0009260224, 0.0010221056");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0022288960, 0.0022478720, 0.0022524000, 0.0022529120, 0.0022503040, 0.0022470720, 0.0022444480");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0024703531;
            rise_capacitance : 0.0024710687;
            fall_capacitance : 0.0024696375;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0007441184, 0.0007502816, 0.0007632880, 0.0007911520, 0.0008450528, 0.0009249024, 0.0010198160");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0022552800, 0.0022561760, 0.0022558720, 0.0022537920, 0.0022511360, 0.0022483840, 0.0022457600");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0022039562;
            rise_capacitance : 0.0022148875;
            fall_capacitance : 0.0021930250;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0017696480, -0.0017545600, -0.0017494080, -0.0017483200, -0.0017475200, -0.0017471680, -0.0017465920");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0017182720, 0.0017364320, 0.0017414560, 0.0017438560, 0.0017445280, 0.0017448000, 0.0017452000");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B2") {
            direction : "input";
            capacitance : 0.0023097406;
            rise_capacitance : 0.0023201625;
            fall_capacitance : 0.0022993187;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0017160160, -0.0017146560, -0.0017136800, -0.0017141920, -0.0017137760, -0.0017138720, -0.0017146400");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0017101120, 0.0017121120, 0.0017126720, 0.0017123040, 0.0017114080, 0.0017116960, 0.0017122880");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 | A2) & (B1 | B2))";
            max_capacitance : 0.0231187307;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0133585120, 0.0143286496, 0.0166731200, 0.0223377280, 0.0361061440, 0.0697394240, 0.1517232000", \
                        "0.0132447680, 0.0142307936, 0.0166089600, 0.0223289280, 0.0361738240, 0.0698248640, 0.1517216000", \
                        "0.0130872000, 0.0140660096, 0.0164460800, 0.0222057280, 0.0361251840, 0.0698816640, 0.1519792000", \
                        "0.0130044640, 0.0139623456, 0.0163059200, 0.0220318080, 0.0359773440, 0.0698696640, 0.1522448000", \
                        "0.0130172640, 0.0139635776, 0.0162790400, 0.0219470080, 0.0358210240, 0.0697552640, 0.1524848000", \
                        "0.0130916800, 0.0140312576, 0.0163345600, 0.0219719680, 0.0357827840, 0.0696303040, 0.1525584000", \
                        "0.0131902400, 0.0141278176, 0.0164238400, 0.0220476480, 0.0358291840, 0.0696125440, 0.1524672000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("-0.0014586640, -0.0023906304, -0.0046768336, -0.0102792240, -0.0240262640, -0.0577989072, -0.1405415744", \
                        "-0.0014987600, -0.0024280000, -0.0047094112, -0.0103094496, -0.0240547488, -0.0577821712, -0.1404726864", \
                        "-0.0015718544, -0.0024973424, -0.0047717344, -0.0103626720, -0.0240989072, -0.0578186592, -0.1405580192", \
                        "-0.0016825680, -0.0026019456, -0.0048641552, -0.0104352336, -0.0241490976, -0.0578503584, -0.1405826848", \
                        "-0.0018343200, -0.0027508608, -0.0050051680, -0.0105554128, -0.0242339680, -0.0578997696, -0.1406078064", \
                        "-0.0019683568, -0.0028890112, -0.0051494256, -0.0107049744, -0.0243706512, -0.0579964096, -0.1406610208", \
                        "-0.0020521008, -0.0029761024, -0.0052448656, -0.0108171056, -0.0245058448, -0.0581372688, -0.1407668080");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1477810000, 0.1722520000, 0.2312140000, 0.3737850000, 0.7212310000, 1.5717800000, 3.6583000000", \
                        "0.1557730000, 0.1806050000, 0.2403860000, 0.3841720000, 0.7327430000, 1.5841900000, 3.6707000000", \
                        "0.1828350000, 0.2074830000, 0.2673350000, 0.4120780000, 0.7623130000, 1.6154000000, 3.7031700000", \
                        "0.2633540000, 0.2875410000, 0.3465740000, 0.4906160000, 0.8415230000, 1.6965800000, 3.7866000000", \
                        "0.4822910000, 0.5092380000, 0.5694000000, 0.7123650000, 1.0618700000, 1.9169600000, 4.0088300000", \
                        "1.0166100000, 1.0586400000, 1.1478000000, 1.3266900000, 1.6872400000, 2.5414800000, 4.6331700000", \
                        "2.2817200000, 2.3644000000, 2.5318200000, 2.8362400000, 3.3596400000, 4.3031900000, 6.3980100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0478968000, 0.0541952000, 0.0690428000, 0.1039280000, 0.1869790000, 0.3881780000, 0.8804370000", \
                        "0.0555776000, 0.0618850000, 0.0767539000, 0.1116860000, 0.1948600000, 0.3961590000, 0.8873730000", \
                        "0.0779981000, 0.0841888000, 0.0989824000, 0.1339380000, 0.2171980000, 0.4187500000, 0.9107670000", \
                        "0.1359190000, 0.1440740000, 0.1617680000, 0.1975300000, 0.2804760000, 0.4820800000, 0.9745130000", \
                        "0.2388770000, 0.2531080000, 0.2839030000, 0.3449860000, 0.4559290000, 0.6611360000, 1.1532100000", \
                        "0.4090760000, 0.4353500000, 0.4918590000, 0.6025040000, 0.7989060000, 1.1240500000, 1.6590400000", \
                        "0.6433940000, 0.6954570000, 0.8063840000, 1.0191900000, 1.3855100000, 1.9706200000, 2.8777800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1332460000, 0.1645360000, 0.2412950000, 0.4291760000, 0.8853880000, 1.9898800000, 4.6913000000", \
                        "0.1332750000, 0.1645660000, 0.2413250000, 0.4292160000, 0.8854350000, 1.9899100000, 4.6913200000", \
                        "0.1333480000, 0.1646360000, 0.2413970000, 0.4293010000, 0.8855610000, 1.9900000000, 4.6913500000", \
                        "0.1336120000, 0.1648370000, 0.2415750000, 0.4295160000, 0.8858640000, 1.9902200000, 4.6914500000", \
                        "0.1549950000, 0.1818950000, 0.2511390000, 0.4306840000, 0.8864950000, 1.9907900000, 4.6916900000", \
                        "0.2519040000, 0.2807800000, 0.3473050000, 0.4999550000, 0.9071510000, 1.9917700000, 4.6922200000", \
                        "0.5217080000, 0.5567280000, 0.6358680000, 0.8059010000, 1.1767200000, 2.0972100000, 4.6932400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0419317000, 0.0492404000, 0.0670123000, 0.1104790000, 0.2173430000, 0.4802070000, 1.1256000000", \
                        "0.0417968000, 0.0491458000, 0.0669723000, 0.1104660000, 0.2173440000, 0.4801930000, 1.1255900000", \
                        "0.0407001000, 0.0479831000, 0.0660424000, 0.1103250000, 0.2173390000, 0.4802110000, 1.1256000000", \
                        "0.0570502000, 0.0640344000, 0.0790349000, 0.1159940000, 0.2171570000, 0.4802120000, 1.1255900000", \
                        "0.1012340000, 0.1123700000, 0.1357800000, 0.1810240000, 0.2658190000, 0.4901740000, 1.1256100000", \
                        "0.1990230000, 0.2188300000, 0.2593920000, 0.3340270000, 0.4617540000, 0.6804490000, 1.1867600000", \
                        "0.4296760000, 0.4672180000, 0.5415210000, 0.6722980000, 0.8838120000, 1.2223200000, 1.7854700000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0111075840, 0.0120864096, 0.0144379200, 0.0201084480, 0.0338973440, 0.0675296640, 0.1495616000", \
                        "0.0109408160, 0.0119363456, 0.0143273600, 0.0200561280, 0.0338994240, 0.0675619840, 0.1495920000", \
                        "0.0107388640, 0.0117232416, 0.0141148800, 0.0198863680, 0.0338079040, 0.0675611840, 0.1496848000", \
                        "0.0106100800, 0.0115719136, 0.0139216000, 0.0196551680, 0.0336063040, 0.0674925440, 0.1498416000", \
                        "0.0105644640, 0.0115136896, 0.0138342400, 0.0195078080, 0.0333866240, 0.0673202240, 0.1500400000", \
                        "0.0105688800, 0.0115111616, 0.0138169600, 0.0194604480, 0.0332768640, 0.0671267840, 0.1500528000", \
                        "0.0106053440, 0.0115423456, 0.0138390400, 0.0194658880, 0.0332501440, 0.0670386240, 0.1498960000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("-0.0012875648, -0.0022094240, -0.0044811568, -0.0100744768, -0.0238224880, -0.0575279040, -0.1402330160", \
                        "-0.0012911584, -0.0022063680, -0.0044661040, -0.0100440000, -0.0237757840, -0.0575044416, -0.1402815344", \
                        "-0.0013502880, -0.0022560752, -0.0044980928, -0.0100503840, -0.0237543120, -0.0574556480, -0.1401938016", \
                        "-0.0015170256, -0.0024133792, -0.0046324128, -0.0101431104, -0.0237998864, -0.0574640256, -0.1401771664", \
                        "-0.0017490208, -0.0026489776, -0.0048667360, -0.0103516352, -0.0239453808, -0.0575404608, -0.1402068880", \
                        "-0.0019221120, -0.0028348064, -0.0050778848, -0.0105962128, -0.0241905744, -0.0577201904, -0.1403044592", \
                        "-0.0020125248, -0.0029335216, -0.0051949296, -0.0107515520, -0.0244083808, -0.0579746064, -0.1405053712");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1285830000, 0.1532840000, 0.2125000000, 0.3551470000, 0.7023900000, 1.5526200000, 3.6388600000", \
                        "0.1342080000, 0.1592990000, 0.2194480000, 0.3635320000, 0.7120850000, 1.5632100000, 3.6491600000", \
                        "0.1577370000, 0.1825690000, 0.2427440000, 0.3878910000, 0.7383380000, 1.5912100000, 3.6783600000", \
                        "0.2358470000, 0.2601150000, 0.3193010000, 0.4635760000, 0.8147380000, 1.6697600000, 3.7592100000", \
                        "0.4577730000, 0.4868390000, 0.5475050000, 0.6899690000, 1.0392500000, 1.8942700000, 3.9859100000", \
                        "0.9659710000, 1.0193700000, 1.1277700000, 1.3269500000, 1.6864600000, 2.5381400000, 4.6287500000", \
                        "2.1225700000, 2.2273300000, 2.4354300000, 2.8053700000, 3.4093100000, 4.3705000000, 6.4539300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0398249000, 0.0459307000, 0.0603828000, 0.0946123000, 0.1767880000, 0.3768530000, 0.8672520000", \
                        "0.0478965000, 0.0540291000, 0.0685498000, 0.1028940000, 0.1852340000, 0.3853840000, 0.8747400000", \
                        "0.0708764000, 0.0767528000, 0.0911008000, 0.1255020000, 0.2080310000, 0.4085170000, 0.8986880000", \
                        "0.1235700000, 0.1325920000, 0.1517790000, 0.1891960000, 0.2713800000, 0.4720120000, 0.9626660000", \
                        "0.2136450000, 0.2297750000, 0.2638780000, 0.3294190000, 0.4447010000, 0.6509520000, 1.1413400000", \
                        "0.3575850000, 0.3879850000, 0.4516110000, 0.5716630000, 0.7773020000, 1.1093300000, 1.6469500000", \
                        "0.5344760000, 0.5962830000, 0.7236140000, 0.9572710000, 1.3431500000, 1.9426100000, 2.8583600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1332410000, 0.1645290000, 0.2412870000, 0.4291720000, 0.8854060000, 1.9899600000, 4.6913200000", \
                        "0.1332640000, 0.1645560000, 0.2413150000, 0.4292070000, 0.8854500000, 1.9899900000, 4.6913300000", \
                        "0.1333070000, 0.1646230000, 0.2413900000, 0.4292960000, 0.8855680000, 1.9900700000, 4.6913600000", \
                        "0.1331020000, 0.1642690000, 0.2415290000, 0.4295070000, 0.8858630000, 1.9902800000, 4.6914600000", \
                        "0.1759290000, 0.1978480000, 0.2590340000, 0.4312220000, 0.8864910000, 1.9907900000, 4.6917000000", \
                        "0.3363740000, 0.3633350000, 0.4226570000, 0.5474540000, 0.9173320000, 1.9917700000, 4.6922500000", \
                        "0.7359140000, 0.7683490000, 0.8474570000, 1.0184800000, 1.3479800000, 2.1496900000, 4.6932800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0361446000, 0.0434218000, 0.0611952000, 0.1047290000, 0.2115290000, 0.4738470000, 1.1176000000", \
                        "0.0359125000, 0.0432681000, 0.0611443000, 0.1047100000, 0.2115370000, 0.4738340000, 1.1175900000", \
                        "0.0361698000, 0.0429982000, 0.0603495000, 0.1044910000, 0.2115340000, 0.4738510000, 1.1175900000", \
                        "0.0557783000, 0.0627349000, 0.0778684000, 0.1127690000, 0.2117240000, 0.4738540000, 1.1175800000", \
                        "0.1030760000, 0.1141980000, 0.1373470000, 0.1819040000, 0.2651790000, 0.4853880000, 1.1176000000", \
                        "0.2095840000, 0.2291600000, 0.2686240000, 0.3408260000, 0.4651920000, 0.6810310000, 1.1815700000", \
                        "0.4650260000, 0.5012630000, 0.5717710000, 0.6948200000, 0.8967900000, 1.2274200000, 1.7853900000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0162907200, 0.0172291776, 0.0195320000, 0.0251607680, 0.0389197440, 0.0725810240, 0.1546016000", \
                        "0.0162249600, 0.0171696576, 0.0194817600, 0.0251295680, 0.0389309440, 0.0725835840, 0.1544976000", \
                        "0.0161318400, 0.0170795776, 0.0193990400, 0.0250666880, 0.0389019840, 0.0726266240, 0.1547408000", \
                        "0.0160756800, 0.0170187776, 0.0193312000, 0.0249938880, 0.0388440640, 0.0726578240, 0.1550128000", \
                        "0.0160980800, 0.0170366976, 0.0193384000, 0.0249807680, 0.0388019840, 0.0726455040, 0.1553056000", \
                        "0.0161915200, 0.0171277376, 0.0194208000, 0.0250449280, 0.0388328640, 0.0726383040, 0.1554880000", \
                        "0.0163142400, 0.0172478976, 0.0195379200, 0.0251545280, 0.0389253440, 0.0726925440, 0.1555136000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("-0.0014376640, -0.0023698496, -0.0046557552, -0.0102587376, -0.0240100368, -0.0577825888, -0.1405336176", \
                        "-0.0014740464, -0.0024040064, -0.0046863888, -0.0102877728, -0.0240346688, -0.0577642880, -0.1404636224", \
                        "-0.0015325872, -0.0024601360, -0.0047379040, -0.0103331936, -0.0240730880, -0.0577956928, -0.1405378896", \
                        "-0.0016124912, -0.0025358496, -0.0048054128, -0.0103869968, -0.0241112400, -0.0578201584, -0.1405567952", \
                        "-0.0017187568, -0.0026400368, -0.0049034288, -0.0104704528, -0.0241704416, -0.0578547792, -0.1405741872", \
                        "-0.0018154608, -0.0027391184, -0.0050062144, -0.0105752592, -0.0242651840, -0.0579212528, -0.1406105232", \
                        "-0.0018830880, -0.0028084896, -0.0050803296, -0.0106592384, -0.0243622624, -0.0580197088, -0.1406835024");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.2520310000, 0.2766190000, 0.3361490000, 0.4800320000, 0.8291790000, 1.6804700000, 3.7642000000", \
                        "0.2611940000, 0.2859180000, 0.3456970000, 0.4899530000, 0.8394590000, 1.6911500000, 3.7744200000", \
                        "0.2896540000, 0.3144390000, 0.3744310000, 0.5191800000, 0.8694590000, 1.7220800000, 3.8066500000", \
                        "0.3702840000, 0.3950030000, 0.4548850000, 0.5996300000, 0.9503910000, 1.8040800000, 3.8902000000", \
                        "0.5935810000, 0.6182630000, 0.6780220000, 0.8225010000, 1.1728600000, 2.0266400000, 4.1137000000", \
                        "1.1846300000, 1.2164100000, 1.2889900000, 1.4476200000, 1.7996500000, 2.6535300000, 4.7406900000", \
                        "2.6063800000, 2.6609200000, 2.7814500000, 3.0281000000, 3.5030400000, 4.4173400000, 6.5082600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0626802000, 0.0689761000, 0.0838092000, 0.1186700000, 0.2017290000, 0.4030630000, 0.8956940000", \
                        "0.0712709000, 0.0775766000, 0.0924338000, 0.1273500000, 0.2105310000, 0.4118800000, 0.9031020000", \
                        "0.0938453000, 0.1001550000, 0.1150360000, 0.1499960000, 0.2332630000, 0.4348750000, 0.9269770000", \
                        "0.1491590000, 0.1562180000, 0.1722750000, 0.2078650000, 0.2912390000, 0.4930330000, 0.9857300000", \
                        "0.2632130000, 0.2741970000, 0.2983710000, 0.3480630000, 0.4467040000, 0.6527980000, 1.1461500000", \
                        "0.4737230000, 0.4940310000, 0.5382470000, 0.6267410000, 0.7877800000, 1.0677000000, 1.5948300000", \
                        "0.8239310000, 0.8650060000, 0.9537890000, 1.1279300000, 1.4335400000, 1.9263000000, 2.7046700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1911110000, 0.2222240000, 0.2979520000, 0.4822540000, 0.9320240000, 2.0323000000, 4.7281200000", \
                        "0.1911120000, 0.2222270000, 0.2979530000, 0.4822550000, 0.9320250000, 2.0322900000, 4.7281200000", \
                        "0.1911260000, 0.2222340000, 0.2979590000, 0.4822610000, 0.9320250000, 2.0323000000, 4.7281200000", \
                        "0.1911110000, 0.2222260000, 0.2979570000, 0.4822630000, 0.9320240000, 2.0323000000, 4.7281200000", \
                        "0.1958310000, 0.2255580000, 0.2989370000, 0.4822710000, 0.9320380000, 2.0323000000, 4.7281200000", \
                        "0.2701950000, 0.2996760000, 0.3676510000, 0.5262170000, 0.9427410000, 2.0323300000, 4.7281400000", \
                        "0.4912860000, 0.5304270000, 0.6166030000, 0.7967610000, 1.1790100000, 2.1202500000, 4.7282100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0420631000, 0.0493452000, 0.0670805000, 0.1104940000, 0.2173420000, 0.4801960000, 1.1255900000", \
                        "0.0420700000, 0.0493518000, 0.0670928000, 0.1105010000, 0.2173390000, 0.4802080000, 1.1255800000", \
                        "0.0418291000, 0.0491880000, 0.0670200000, 0.1104840000, 0.2173490000, 0.4802000000, 1.1256000000", \
                        "0.0487295000, 0.0555886000, 0.0718420000, 0.1127880000, 0.2173970000, 0.4802210000, 1.1255900000", \
                        "0.0797663000, 0.0883706000, 0.1076180000, 0.1495340000, 0.2428300000, 0.4861580000, 1.1256300000", \
                        "0.1570300000, 0.1711190000, 0.2013290000, 0.2608820000, 0.3720710000, 0.5982170000, 1.1625600000", \
                        "0.3419400000, 0.3670200000, 0.4204970000, 0.5211230000, 0.6925460000, 0.9811170000, 1.5343500000");
                }
            }
            internal_power () {
                related_pin : "B2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0141520000, 0.0150909376, 0.0173907200, 0.0230169280, 0.0367885440, 0.0704456640, 0.1525200000", \
                        "0.0140456640, 0.0149914176, 0.0173043200, 0.0229492480, 0.0367411840, 0.0704029440, 0.1524528000", \
                        "0.0139048800, 0.0148533376, 0.0171747200, 0.0228434880, 0.0366728640, 0.0703923840, 0.1525376000", \
                        "0.0137969600, 0.0147398976, 0.0170521600, 0.0227153280, 0.0365631040, 0.0703672640, 0.1527040000", \
                        "0.0137657920, 0.0147027776, 0.0170048000, 0.0226455680, 0.0364627840, 0.0703018240, 0.1529520000", \
                        "0.0137882880, 0.0147243776, 0.0170182400, 0.0226444480, 0.0364338240, 0.0702359040, 0.1530784000", \
                        "0.0138463840, 0.0147805376, 0.0170713600, 0.0226889280, 0.0364597440, 0.0702290240, 0.1530480000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("-0.0012782176, -0.0022033072, -0.0044790576, -0.0100756480, -0.0238263200, -0.0575349104, -0.1402463568", \
                        "-0.0012705456, -0.0021902048, -0.0044568368, -0.0100417312, -0.0237777472, -0.0575079168, -0.1402852320", \
                        "-0.0013104544, -0.0022235360, -0.0044767424, -0.0100414048, -0.0237550240, -0.0574618160, -0.1402023488", \
                        "-0.0014396416, -0.0023446928, -0.0045798288, -0.0101125056, -0.0237889840, -0.0574653568, -0.1401848144", \
                        "-0.0016282320, -0.0025351760, -0.0047677632, -0.0102785360, -0.0239046624, -0.0575261216, -0.1402075792", \
                        "-0.0017704624, -0.0026874352, -0.0049397024, -0.0104764496, -0.0241024624, -0.0576709808, -0.1402862816", \
                        "-0.0018515264, -0.0027742304, -0.0050396224, -0.0106048608, -0.0242794672, -0.0578770656, -0.1404492272");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.2333420000, 0.2579460000, 0.3174570000, 0.4612400000, 0.8101240000, 1.6611600000, 3.7446700000", \
                        "0.2404110000, 0.2651840000, 0.3250330000, 0.4693070000, 0.8186560000, 1.6700000000, 3.7527800000", \
                        "0.2653400000, 0.2901840000, 0.3502780000, 0.4951610000, 0.8454680000, 1.6978300000, 3.7818300000", \
                        "0.3436400000, 0.3683640000, 0.4282670000, 0.5730710000, 0.9238940000, 1.7774700000, 3.8630500000", \
                        "0.5723550000, 0.5968970000, 0.6564830000, 0.8006870000, 1.1507800000, 2.0044000000, 4.0912100000", \
                        "1.1725700000, 1.2084800000, 1.2879300000, 1.4505000000, 1.7988100000, 2.6506500000, 4.7367200000", \
                        "2.5296100000, 2.5957300000, 2.7415200000, 3.0340400000, 3.5658400000, 4.4835100000, 6.5642500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0551687000, 0.0613345000, 0.0759009000, 0.1103540000, 0.1931090000, 0.3946880000, 0.8887920000", \
                        "0.0640508000, 0.0702553000, 0.0848957000, 0.1194670000, 0.2023820000, 0.4039650000, 0.8966830000", \
                        "0.0867652000, 0.0929905000, 0.1076940000, 0.1423900000, 0.2254830000, 0.4273890000, 0.9209750000", \
                        "0.1401100000, 0.1474970000, 0.1640930000, 0.2002260000, 0.2835730000, 0.4857590000, 0.9799910000", \
                        "0.2458030000, 0.2579180000, 0.2841660000, 0.3367610000, 0.4380770000, 0.6456760000, 1.1407100000", \
                        "0.4365360000, 0.4594440000, 0.5085080000, 0.6040510000, 0.7728630000, 1.0589500000, 1.5899400000", \
                        "0.7402770000, 0.7878520000, 0.8885030000, 1.0792400000, 1.4021600000, 1.9096000000, 2.6986800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1911060000, 0.2222250000, 0.2979610000, 0.4822620000, 0.9320240000, 2.0323000000, 4.7281200000", \
                        "0.1911120000, 0.2222280000, 0.2979600000, 0.4822650000, 0.9320250000, 2.0323000000, 4.7281200000", \
                        "0.1911200000, 0.2222360000, 0.2979590000, 0.4822680000, 0.9320270000, 2.0323000000, 4.7281200000", \
                        "0.1911490000, 0.2222530000, 0.2979700000, 0.4822730000, 0.9320300000, 2.0323000000, 4.7281200000", \
                        "0.1994970000, 0.2279750000, 0.2995670000, 0.4822740000, 0.9320400000, 2.0323100000, 4.7281300000", \
                        "0.3253510000, 0.3538980000, 0.4157700000, 0.5539140000, 0.9469740000, 2.0323300000, 4.7281400000", \
                        "0.6372460000, 0.6851390000, 0.7857320000, 0.9782670000, 1.3240200000, 2.1624700000, 4.7282300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0372257000, 0.0444240000, 0.0620978000, 0.1056210000, 0.2129440000, 0.4768520000, 1.1245700000", \
                        "0.0372217000, 0.0444256000, 0.0620894000, 0.1056160000, 0.2129540000, 0.4768510000, 1.1245700000", \
                        "0.0370599000, 0.0442849000, 0.0620289000, 0.1056180000, 0.2129560000, 0.4768520000, 1.1245700000", \
                        "0.0458890000, 0.0526724000, 0.0686204000, 0.1088260000, 0.2131510000, 0.4768650000, 1.1245900000", \
                        "0.0792642000, 0.0879226000, 0.1071970000, 0.1487260000, 0.2411580000, 0.4834400000, 1.1245900000", \
                        "0.1609750000, 0.1752290000, 0.2056630000, 0.2648460000, 0.3747960000, 0.5990940000, 1.1625900000", \
                        "0.3591650000, 0.3845200000, 0.4372150000, 0.5357400000, 0.7035000000, 0.9885370000, 1.5393900000");
                }
            }
        }
    }
}
