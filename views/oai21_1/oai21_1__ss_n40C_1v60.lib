/* oai21_1 at ss_n40C_1v60: written by tcl/char.tcl from ngspice runs on oai21_1.rc.spice (oai21_1); do not edit. */
library ("dulab_oai21_1__ss_n40C_1v60") {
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
    cell ("oai21_1") {
        leakage_power () {
            value : 1.184472e-08;
            when : "!A1&!A2&!B1";
        }
        leakage_power () {
            value : 1.259333e-07;
            when : "!A1&!A2&B1";
        }
        leakage_power () {
            value : 9.038128e-08;
            when : "!A1&A2&!B1";
        }
        leakage_power () {
            value : 7.899024e-04;
            when : "!A1&A2&B1";
        }
        leakage_power () {
            value : 9.038128e-08;
            when : "A1&!A2&!B1";
        }
        leakage_power () {
            value : 3.958944e-04;
            when : "A1&!A2&B1";
        }
        leakage_power () {
            value : 9.038128e-08;
            when : "A1&A2&!B1";
        }
        leakage_power () {
            value : 7.899232e-04;
            when : "A1&A2&B1";
        }
        area : 6.2560000000;
        cell_footprint : "dulab__oai21";
        cell_leakage_power : 2.470161e-04;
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
            capacitance : 0.0022485781;
            rise_capacitance : 0.0022602625;
            fall_capacitance : 0.0022368938;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0024917760, -0.0024833280, -0.0024801280, -0.0024801920, -0.0024797920, -0.0024796800, -0.0024794880");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0024529600, 0.0024712640, 0.0024748320, 0.0024772800, 0.0024779040, 0.0024782880, 0.0024784160");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0023397406;
            rise_capacitance : 0.0023508625;
            fall_capacitance : 0.0023286187;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0024430880, -0.0024412640, -0.0024403680, -0.0024417280, -0.0024414560, -0.0024417120, -0.0024417280");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0024317120, 0.0024386720, 0.0024394720, 0.0024397600, 0.0024397600, 0.0024400480, 0.0024401280");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0024348938;
            rise_capacitance : 0.0024360750;
            fall_capacitance : 0.0024337125;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0008714768, -0.0008591072, -0.0008454880, -0.0008260880, -0.0007878576, -0.0007304352, -0.0006616784");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0029473280, 0.0029640800, 0.0029667040, 0.0029683680, 0.0029673440, 0.0029657440, 0.0029637760");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 | A2) & B1)";
            max_capacitance : 0.0324216207;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0118995200, 0.0128640832, 0.0152704832, 0.0212614464, 0.0361692480, 0.0733190400, 0.1656998400", \
                        "0.0118272800, 0.0127982752, 0.0152160832, 0.0212265664, 0.0361866880, 0.0733764800, 0.1656438400", \
                        "0.0117307040, 0.0127061152, 0.0151316032, 0.0211619264, 0.0361518080, 0.0733894400, 0.1657590400", \
                        "0.0116662560, 0.0126364992, 0.0150564032, 0.0210865664, 0.0360972480, 0.0734128000, 0.1659638400", \
                        "0.0116561920, 0.0126225632, 0.0150332032, 0.0210472064, 0.0360406080, 0.0734116800, 0.1663110400", \
                        "0.0116925600, 0.0126566112, 0.0150616832, 0.0210611264, 0.0360287680, 0.0733795200, 0.1665478400", \
                        "0.0117468960, 0.0127092672, 0.0151111232, 0.0211044864, 0.0360594880, 0.0733825600, 0.1665574400");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0007377056, -0.0002186704, -0.0026064528, -0.0085687168, -0.0234771360, -0.0607792256, -0.1538793296", \
                        "0.0006968192, -0.0002589216, -0.0026451888, -0.0086106896, -0.0235170464, -0.0607612880, -0.1538200864", \
                        "0.0006273648, -0.0003240048, -0.0027034704, -0.0086619760, -0.0235659840, -0.0608178912, -0.1538850032", \
                        "0.0005355472, -0.0004082288, -0.0027750384, -0.0087142688, -0.0236014288, -0.0608432752, -0.1539108480", \
                        "0.0004411408, -0.0005030208, -0.0028662096, -0.0087904032, -0.0236518544, -0.0608713792, -0.1539285088", \
                        "0.0003867568, -0.0005620624, -0.0029340272, -0.0088690480, -0.0237264544, -0.0609222080, -0.1539551040", \
                        "0.0003663184, -0.0005857872, -0.0029644608, -0.0089130544, -0.0237912688, -0.0609953824, -0.1540084560");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.2061610000, 0.2314810000, 0.2937480000, 0.4469430000, 0.8258600000, 1.7673200000, 4.1159900000", \
                        "0.2151020000, 0.2405690000, 0.3030960000, 0.4566100000, 0.8357790000, 1.7777300000, 4.1248000000", \
                        "0.2437600000, 0.2693040000, 0.3320690000, 0.4861040000, 0.8659770000, 1.8087300000, 4.1570100000", \
                        "0.3245940000, 0.3500520000, 0.4127080000, 0.5668140000, 0.9472700000, 1.8910300000, 4.2408400000", \
                        "0.5479880000, 0.5733500000, 0.6358990000, 0.7897790000, 1.1699900000, 2.1140800000, 4.4648000000", \
                        "1.1207700000, 1.1565400000, 1.2377700000, 1.4130800000, 1.7968900000, 2.7413000000, 5.0924700000", \
                        "2.4903900000, 2.5546900000, 2.6952200000, 2.9750700000, 3.4994400000, 4.5057400000, 6.8606900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0505207000, 0.0567966000, 0.0719112000, 0.1084130000, 0.1978290000, 0.4197180000, 0.9738090000", \
                        "0.0589041000, 0.0651889000, 0.0803254000, 0.1168630000, 0.2063580000, 0.4281610000, 0.9800590000", \
                        "0.0805038000, 0.0868061000, 0.1019840000, 0.1385940000, 0.2282310000, 0.4504380000, 1.0037400000", \
                        "0.1313790000, 0.1391600000, 0.1567760000, 0.1954240000, 0.2853540000, 0.5077690000, 1.0616600000", \
                        "0.2328520000, 0.2458260000, 0.2740600000, 0.3305710000, 0.4397140000, 0.6673270000, 1.2219900000", \
                        "0.4156230000, 0.4403410000, 0.4934350000, 0.5963460000, 0.7770250000, 1.0846300000, 1.6706800000", \
                        "0.7016710000, 0.7535380000, 0.8631370000, 1.0692900000, 1.4146000000, 1.9546300000, 2.8019300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.1628860000, 0.1946100000, 0.2734660000, 0.4695610000, 0.9578500000, 2.1752000000, 5.2125600000", \
                        "0.1628860000, 0.1946120000, 0.2734670000, 0.4695630000, 0.9578510000, 2.1752000000, 5.2125600000", \
                        "0.1628990000, 0.1946180000, 0.2734700000, 0.4695650000, 0.9578540000, 2.1752000000, 5.2125600000", \
                        "0.1629170000, 0.1946380000, 0.2734850000, 0.4695760000, 0.9578740000, 2.1752000000, 5.2125600000", \
                        "0.1722640000, 0.2017390000, 0.2765870000, 0.4695880000, 0.9578890000, 2.1752100000, 5.2125700000", \
                        "0.2520250000, 0.2827130000, 0.3540220000, 0.5203650000, 0.9692640000, 2.1752300000, 5.2125900000", \
                        "0.4755140000, 0.5178130000, 0.6093120000, 0.8000940000, 1.2092400000, 2.2543300000, 5.2126600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0351835000, 0.0426693000, 0.0613055000, 0.1078710000, 0.2244160000, 0.5158290000, 1.2437600000", \
                        "0.0351830000, 0.0426517000, 0.0613045000, 0.1078660000, 0.2244150000, 0.5158410000, 1.2437400000", \
                        "0.0354067000, 0.0427416000, 0.0613014000, 0.1078620000, 0.2244140000, 0.5158470000, 1.2437500000", \
                        "0.0453983000, 0.0524584000, 0.0694192000, 0.1119410000, 0.2247350000, 0.5158480000, 1.2437600000", \
                        "0.0790001000, 0.0882209000, 0.1088230000, 0.1531800000, 0.2529800000, 0.5216820000, 1.2437700000", \
                        "0.1600950000, 0.1753210000, 0.2077960000, 0.2707200000, 0.3880990000, 0.6334250000, 1.2750700000", \
                        "0.3575870000, 0.3848240000, 0.4411120000, 0.5451610000, 0.7218120000, 1.0267200000, 1.6374900000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0108319680, 0.0117998912, 0.0142111232, 0.0202080064, 0.0351428480, 0.0723124800, 0.1645910400", \
                        "0.0107158080, 0.0116920512, 0.0141175232, 0.0201350464, 0.0350948480, 0.0722686400, 0.1645350400", \
                        "0.0105768480, 0.0115564992, 0.0139920832, 0.0200368064, 0.0350377280, 0.0722761600, 0.1646262400", \
                        "0.0104739520, 0.0114465152, 0.0138724032, 0.0199147264, 0.0349430080, 0.0722737600, 0.1648358400", \
                        "0.0104332000, 0.0114008672, 0.0138152832, 0.0198358464, 0.0348404480, 0.0722300800, 0.1651462400", \
                        "0.0104364640, 0.0114018112, 0.0138101632, 0.0198147264, 0.0347918080, 0.0721550400, 0.1653414400", \
                        "0.0104717600, 0.0114343232, 0.0138373632, 0.0198334464, 0.0347929280, 0.0721244800, 0.1653110400");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("-0.0001230208, -0.0010695856, -0.0034476368, -0.0094093808, -0.0243338400, -0.0615870144, -0.1546551280", \
                        "-0.0001342736, -0.0010710256, -0.0034342512, -0.0093848128, -0.0242957600, -0.0615695872, -0.1546775088", \
                        "-0.0002262304, -0.0011439472, -0.0034777088, -0.0093960112, -0.0242826944, -0.0615418480, -0.1546385488", \
                        "-0.0004025264, -0.0013116432, -0.0036174368, -0.0094845776, -0.0243226160, -0.0615508080, -0.1546313600", \
                        "-0.0005685050, -0.0014938158, -0.0038164928, -0.0096687248, -0.0244463600, -0.0616128480, -0.1546571984", \
                        "-0.0006677725, -0.0016077078, -0.0039614800, -0.0098601112, -0.0246487984, -0.0617576512, -0.1547330256", \
                        "-0.0007277419, -0.0016734517, -0.0040426792, -0.0099752304, -0.0248236968, -0.0619661888, -0.1548916448");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.1891980000, 0.2145740000, 0.2768840000, 0.4300180000, 0.8087020000, 1.7499500000, 4.0982100000", \
                        "0.1958400000, 0.2214210000, 0.2841110000, 0.4377330000, 0.8168010000, 1.7584500000, 4.1049700000", \
                        "0.2207830000, 0.2464280000, 0.3093950000, 0.4636980000, 0.8436900000, 1.7862100000, 4.1339500000", \
                        "0.2993590000, 0.3248510000, 0.3875950000, 0.5418750000, 0.9225380000, 1.8662600000, 4.2155100000", \
                        "0.5286600000, 0.5537110000, 0.6160220000, 0.7696040000, 1.1496200000, 2.0936800000, 4.4442400000", \
                        "1.1001200000, 1.1420400000, 1.2339800000, 1.4178700000, 1.7976000000, 2.7398900000, 5.0901300000", \
                        "2.3909700000, 2.4695800000, 2.6401600000, 2.9738600000, 3.5632900000, 4.5720000000, 6.9170300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0427085000, 0.0484721000, 0.0624979000, 0.0968912000, 0.1821480000, 0.3948070000, 0.9267160000", \
                        "0.0513757000, 0.0572096000, 0.0713435000, 0.1058610000, 0.1912360000, 0.4037670000, 0.9334580000", \
                        "0.0730996000, 0.0790911000, 0.0934341000, 0.1281710000, 0.2137950000, 0.4267780000, 0.9578120000", \
                        "0.1207480000, 0.1290840000, 0.1473220000, 0.1858140000, 0.2720600000, 0.4853720000, 1.0170600000", \
                        "0.2113630000, 0.2261590000, 0.2574340000, 0.3174650000, 0.4274950000, 0.6479500000, 1.1805900000", \
                        "0.3689210000, 0.3981580000, 0.4587750000, 0.5708190000, 0.7592870000, 1.0684600000, 1.6379300000", \
                        "0.5932780000, 0.6573030000, 0.7864430000, 1.0153300000, 1.3796200000, 1.9313900000, 2.7786700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.1628910000, 0.1946160000, 0.2734750000, 0.4695690000, 0.9578720000, 2.1752000000, 5.2125600000", \
                        "0.1628920000, 0.1946190000, 0.2734760000, 0.4695680000, 0.9578730000, 2.1752000000, 5.2125600000", \
                        "0.1629000000, 0.1946250000, 0.2734800000, 0.4695720000, 0.9578750000, 2.1752000000, 5.2125600000", \
                        "0.1629220000, 0.1946440000, 0.2734850000, 0.4695770000, 0.9578790000, 2.1752100000, 5.2125700000", \
                        "0.1797460000, 0.2071400000, 0.2785800000, 0.4695050000, 0.9578920000, 2.1752100000, 5.2125700000", \
                        "0.3129090000, 0.3436420000, 0.4098780000, 0.5524980000, 0.9736850000, 2.1752400000, 5.2125900000", \
                        "0.6234880000, 0.6750400000, 0.7829590000, 0.9873470000, 1.3549500000, 2.2906900000, 5.2126600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0283791000, 0.0355798000, 0.0535506000, 0.0984435000, 0.2104440000, 0.4899060000, 1.1876900000", \
                        "0.0283797000, 0.0355717000, 0.0535504000, 0.0984350000, 0.2104450000, 0.4899010000, 1.1877000000", \
                        "0.0293025000, 0.0361756000, 0.0537322000, 0.0984628000, 0.2104480000, 0.4899000000, 1.1877000000", \
                        "0.0420633000, 0.0487978000, 0.0648834000, 0.1042960000, 0.2111050000, 0.4899090000, 1.1876900000", \
                        "0.0795493000, 0.0886625000, 0.1086680000, 0.1507570000, 0.2442580000, 0.4972220000, 1.1877300000", \
                        "0.1690770000, 0.1837250000, 0.2149720000, 0.2750990000, 0.3870960000, 0.6191230000, 1.2235800000", \
                        "0.3925060000, 0.4168470000, 0.4677440000, 0.5633420000, 0.7305030000, 1.0245000000, 1.6077600000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0085884640, 0.0096029632, 0.0120688832, 0.0180980864, 0.0330239680, 0.0703028800, 0.1633462400", \
                        "0.0084286400, 0.0094568672, 0.0119625312, 0.0180592064, 0.0330641280, 0.0703472000, 0.1633830400", \
                        "0.0082299840, 0.0092452512, 0.0117490752, 0.0178937664, 0.0329866880, 0.0703592000, 0.1634230400", \
                        "0.0080965920, 0.0090862112, 0.0115464992, 0.0176547264, 0.0327839680, 0.0702571200, 0.1634438400", \
                        "0.0080300800, 0.0090079552, 0.0114370752, 0.0174864064, 0.0325455680, 0.0700364800, 0.1633430400", \
                        "0.0079984320, 0.0089690272, 0.0113878432, 0.0174081664, 0.0324044480, 0.0698083200, 0.1631142400", \
                        "0.0079917440, 0.0089573312, 0.0113646432, 0.0173691264, 0.0323410880, 0.0696793600, 0.1628998400");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0008291248, -0.0001144480, -0.0024866032, -0.0084462208, -0.0233228576, -0.0606121456, -0.1536540480", \
                        "0.0007802208, -0.0001584352, -0.0025201200, -0.0084607520, -0.0233526864, -0.0605954928, -0.1536319200", \
                        "0.0006829968, -0.0002482592, -0.0025936128, -0.0085081904, -0.0233763648, -0.0606063344, -0.1536656000", \
                        "0.0005297504, -0.0003980592, -0.0027308272, -0.0086142384, -0.0234401664, -0.0606382240, -0.1536823200", \
                        "0.0003807952, -0.0005545744, -0.0028983936, -0.0087803600, -0.0235703472, -0.0607142800, -0.1537205136", \
                        "0.0002955104, -0.0006486480, -0.0030106160, -0.0089248944, -0.0237397008, -0.0608583392, -0.1538064144", \
                        "0.0002646464, -0.0006851408, -0.0030596720, -0.0089985664, -0.0238567760, -0.0610215376, -0.1539592512");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0625376000, 0.0745673000, 0.1036500000, 0.1745980000, 0.3500960000, 0.7871270000, 1.8801100000", \
                        "0.0717060000, 0.0838854000, 0.1134040000, 0.1850390000, 0.3612040000, 0.7989440000, 1.8905300000", \
                        "0.1004700000, 0.1124810000, 0.1419650000, 0.2140970000, 0.3911870000, 0.8298690000, 1.9224700000", \
                        "0.1863780000, 0.1979780000, 0.2268830000, 0.2985370000, 0.4759870000, 0.9157660000, 2.0098500000", \
                        "0.3967110000, 0.4185090000, 0.4625750000, 0.5424650000, 0.7187990000, 1.1585900000, 2.2538900000", \
                        "0.8789710000, 0.9224190000, 1.0088800000, 1.1612600000, 1.4056700000, 1.8478200000, 2.9424800000", \
                        "2.0012400000, 2.0930000000, 2.2718400000, 2.5778900000, 3.0524600000, 3.7545800000, 4.8895500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0397748000, 0.0461336000, 0.0613530000, 0.0979214000, 0.1873320000, 0.4090840000, 0.9629730000", \
                        "0.0475544000, 0.0539515000, 0.0692511000, 0.1059400000, 0.1955290000, 0.4173670000, 0.9695970000", \
                        "0.0701230000, 0.0762588000, 0.0914494000, 0.1282450000, 0.2180250000, 0.4402200000, 0.9933420000", \
                        "0.1218880000, 0.1313650000, 0.1517140000, 0.1916350000, 0.2812040000, 0.5035560000, 1.0572400000", \
                        "0.2109780000, 0.2278000000, 0.2637270000, 0.3331930000, 0.4560250000, 0.6823920000, 1.2358600000", \
                        "0.3532530000, 0.3850320000, 0.4520440000, 0.5789510000, 0.7970030000, 1.1512300000, 1.7411500000", \
                        "0.5253980000, 0.5901820000, 0.7245670000, 0.9715970000, 1.3798800000, 2.0166300000, 2.9972800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0605784000, 0.0760060000, 0.1146970000, 0.2115760000, 0.4533900000, 1.0528600000, 2.5400600000", \
                        "0.0605710000, 0.0760133000, 0.1147070000, 0.2115810000, 0.4534020000, 1.0528800000, 2.5400700000", \
                        "0.0605369000, 0.0760136000, 0.1147330000, 0.2116160000, 0.4534290000, 1.0529100000, 2.5400800000", \
                        "0.0687149000, 0.0812609000, 0.1159520000, 0.2116790000, 0.4534990000, 1.0530000000, 2.5401300000", \
                        "0.1271310000, 0.1385240000, 0.1627850000, 0.2325730000, 0.4539880000, 1.0532100000, 2.5402500000", \
                        "0.2687160000, 0.2863900000, 0.3249090000, 0.4004550000, 0.5534080000, 1.0641000000, 2.5405100000", \
                        "0.6318300000, 0.6513550000, 0.7041570000, 0.8208230000, 1.0370900000, 1.4159000000, 2.6043100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0352507000, 0.0427200000, 0.0613307000, 0.1078800000, 0.2244150000, 0.5158420000, 1.2437500000", \
                        "0.0350073000, 0.0425884000, 0.0613027000, 0.1078820000, 0.2244150000, 0.5158330000, 1.2437600000", \
                        "0.0354913000, 0.0425170000, 0.0606563000, 0.1077810000, 0.2244240000, 0.5158370000, 1.2437600000", \
                        "0.0554693000, 0.0627696000, 0.0787670000, 0.1161260000, 0.2245480000, 0.5158520000, 1.2437600000", \
                        "0.1076610000, 0.1184530000, 0.1411980000, 0.1861370000, 0.2758390000, 0.5246170000, 1.2437700000", \
                        "0.2287930000, 0.2461680000, 0.2823360000, 0.3515990000, 0.4795080000, 0.7123520000, 1.2933200000", \
                        "0.5273510000, 0.5559990000, 0.6145150000, 0.7242140000, 0.9193540000, 1.2726600000, 1.8799300000");
                }
            }
        }
    }
}
