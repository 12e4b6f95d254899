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
            value : 1.181400e-08;
            when : "!A1&!A2&!B1";
        }
        leakage_power () {
            value : 1.258929e-07;
            when : "!A1&!A2&B1";
        }
        leakage_power () {
            value : 9.035800e-08;
            when : "!A1&A2&!B1";
        }
        leakage_power () {
            value : 7.899024e-04;
            when : "!A1&A2&B1";
        }
        leakage_power () {
            value : 9.035800e-08;
            when : "A1&!A2&!B1";
        }
        leakage_power () {
            value : 3.958944e-04;
            when : "A1&!A2&B1";
        }
        leakage_power () {
            value : 9.035800e-08;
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
            capacitance : 0.0022485719;
            rise_capacitance : 0.0022602625;
            fall_capacitance : 0.0022368812;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0024916160, -0.0024833440, -0.0024801280, -0.0024802560, -0.0024797920, -0.0024796800, -0.0024794880");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0024529760, 0.0024712640, 0.0024748320, 0.0024772800, 0.0024779040, 0.0024782880, 0.0024784160");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0023397312;
            rise_capacitance : 0.0023508562;
            fall_capacitance : 0.0023286062;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0024429440, -0.0024412640, -0.0024404000, -0.0024418080, -0.0024414560, -0.0024416640, -0.0024417440");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0024317120, 0.0024387040, 0.0024394880, 0.0024398880, 0.0024398560, 0.0024401120, 0.0024401440");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0024699906;
            rise_capacitance : 0.0024712188;
            fall_capacitance : 0.0024687625;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0008916992, -0.0008790016, -0.0008651264, -0.0008455456, -0.0008070080, -0.0007490704, -0.0006796704");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0029880480, 0.0030048320, 0.0030074720, 0.0030091360, 0.0030081440, 0.0030065440, 0.0030045920");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 | A2) & B1)";
            max_capacitance : 0.0325071755;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0115451840, 0.0125099872, 0.0149168832, 0.0209084864, 0.0358169280, 0.0729632000, 0.1653142400", \
                        "0.0114715680, 0.0124430752, 0.0148620032, 0.0208731264, 0.0358362880, 0.0730353600, 0.1653334400", \
                        "0.0113717920, 0.0123476832, 0.0147746432, 0.0208016064, 0.0357906880, 0.0730288000, 0.1654054400", \
                        "0.0113075680, 0.0122780352, 0.0146904832, 0.0207198464, 0.0357274880, 0.0730353600, 0.1655686400", \
                        "0.0112986400, 0.0122651712, 0.0146773632, 0.0206862464, 0.0356745280, 0.0730345600, 0.1659030400", \
                        "0.0113357600, 0.0122997312, 0.0147007232, 0.0207025664, 0.0356814080, 0.0730182400, 0.1661606400", \
                        "0.0113910240, 0.0123534272, 0.0147392832, 0.0207256064, 0.0356834880, 0.0730384000, 0.1661958400");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0007320240, -0.0002244352, -0.0026123744, -0.0085747760, -0.0234836368, -0.0607857520, -0.1538866672", \
                        "0.0006911424, -0.0002647296, -0.0026508048, -0.0086167040, -0.0235252208, -0.0607791888, -0.1538538624", \
                        "0.0006210336, -0.0003303104, -0.0027098128, -0.0086670656, -0.0235711760, -0.0608223808, -0.1538961856", \
                        "0.0005278784, -0.0004156000, -0.0027804272, -0.0087200192, -0.0236075504, -0.0608504144, -0.1539195904", \
                        "0.0004331392, -0.0005107696, -0.0028732432, -0.0087970032, -0.0236579520, -0.0608769440, -0.1539362496", \
                        "0.0003792704, -0.0005693184, -0.0029414112, -0.0088761504, -0.0237335280, -0.0609290912, -0.1539614688", \
                        "0.0003585344, -0.0005924912, -0.0029720528, -0.0089206736, -0.0237992720, -0.0610036240, -0.1540158096");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.2013400000, 0.2266640000, 0.2889390000, 0.4421720000, 0.8212100000, 1.7629900000, 4.1122800000", \
                        "0.2102490000, 0.2357280000, 0.2983120000, 0.4519870000, 0.8315170000, 1.7745600000, 4.1248000000", \
                        "0.2388290000, 0.2643860000, 0.3271830000, 0.4813010000, 0.8614540000, 1.8049500000, 4.1554600000", \
                        "0.3196710000, 0.3451310000, 0.4076900000, 0.5618770000, 0.9425680000, 1.8869200000, 4.2381500000", \
                        "0.5430920000, 0.5684530000, 0.6311840000, 0.7850500000, 1.1654200000, 2.1100500000, 4.4620500000", \
                        "1.1133900000, 1.1495600000, 1.2313700000, 1.4080200000, 1.7928400000, 2.7378200000, 5.0903100000", \
                        "2.4763800000, 2.5419100000, 2.6834000000, 2.9657700000, 3.4929500000, 4.5025600000, 6.8596600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0494291000, 0.0556760000, 0.0707278000, 0.1071130000, 0.1963140000, 0.4177510000, 0.9707810000", \
                        "0.0578154000, 0.0640715000, 0.0791950000, 0.1156450000, 0.2050370000, 0.4268520000, 0.9797640000", \
                        "0.0794767000, 0.0857407000, 0.1008460000, 0.1373360000, 0.2267630000, 0.4485870000, 1.0015400000", \
                        "0.1301540000, 0.1379720000, 0.1556050000, 0.1942480000, 0.2840270000, 0.5060090000, 1.0589900000", \
                        "0.2307450000, 0.2438600000, 0.2722430000, 0.3290400000, 0.4383520000, 0.6659960000, 1.2197300000", \
                        "0.4114600000, 0.4365250000, 0.4900080000, 0.5936090000, 0.7749370000, 1.0828600000, 1.6690500000", \
                        "0.6928930000, 0.7455040000, 0.8559040000, 1.0638200000, 1.4105500000, 1.9512800000, 2.7991200000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.1563210000, 0.1881890000, 0.2672930000, 0.4637810000, 0.9526760000, 2.1711800000, 5.2111900000", \
                        "0.1563270000, 0.1881910000, 0.2674690000, 0.4640860000, 0.9534250000, 2.1725700000, 5.2135100000", \
                        "0.1563320000, 0.1881940000, 0.2673020000, 0.4640770000, 0.9534110000, 2.1723600000, 5.2145900000", \
                        "0.1563530000, 0.1882120000, 0.2674580000, 0.4640530000, 0.9534260000, 2.1727300000, 5.2145200000", \
                        "0.1663370000, 0.1958430000, 0.2709960000, 0.4640410000, 0.9534430000, 2.1724300000, 5.2139800000", \
                        "0.2459660000, 0.2770560000, 0.3493100000, 0.5166360000, 0.9656990000, 2.1723900000, 5.2150100000", \
                        "0.4674420000, 0.5106780000, 0.6050960000, 0.7977450000, 1.2083100000, 2.2545400000, 5.2144300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0337459000, 0.0411388000, 0.0595655000, 0.1057150000, 0.2213860000, 0.5107690000, 1.2336900000", \
                        "0.0337560000, 0.0411221000, 0.0595954000, 0.1057760000, 0.2215230000, 0.5113050000, 1.2348900000", \
                        "0.0339961000, 0.0412223000, 0.0595448000, 0.1057600000, 0.2215060000, 0.5112810000, 1.2348600000", \
                        "0.0440238000, 0.0510401000, 0.0678634000, 0.1099170000, 0.2218480000, 0.5113000000, 1.2350700000", \
                        "0.0771066000, 0.0864086000, 0.1071410000, 0.1512670000, 0.2503700000, 0.5172510000, 1.2345700000", \
                        "0.1566600000, 0.1721500000, 0.2052130000, 0.2685730000, 0.3858730000, 0.6300270000, 1.2666300000", \
                        "0.3511590000, 0.3789180000, 0.4370080000, 0.5422540000, 0.7193310000, 1.0245300000, 1.6326000000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0104775360, 0.0114460352, 0.0138576832, 0.0198556864, 0.0347914880, 0.0719585600, 0.1641974400", \
                        "0.0103593760, 0.0113312512, 0.0137572032, 0.0197756864, 0.0347366080, 0.0719288000, 0.1642150400", \
                        "0.0102164320, 0.0111906592, 0.0136338432, 0.0196702464, 0.0346703680, 0.0719086400, 0.1642726400", \
                        "0.0101138400, 0.0110795392, 0.0135044032, 0.0195446464, 0.0345708480, 0.0718924800, 0.1644326400", \
                        "0.0100735520, 0.0110357792, 0.0134490432, 0.0194659264, 0.0344623680, 0.0718427200, 0.1647222400", \
                        "0.0100788320, 0.0110386432, 0.0134460032, 0.0194427264, 0.0344129280, 0.0717587200, 0.1649190400", \
                        "0.0101157760, 0.0110733792, 0.0134738432, 0.0194643264, 0.0344023680, 0.0717196800, 0.1648486400");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("-0.0001287168, -0.0010761472, -0.0034553696, -0.0094179472, -0.0243416272, -0.0615967104, -0.1546652080", \
                        "-0.0001411088, -0.0010802352, -0.0034454496, -0.0093986112, -0.0243120512, -0.0615872144, -0.1546917104", \
                        "-0.0002372528, -0.0011528544, -0.0034863200, -0.0094062576, -0.0242953040, -0.0615571152, -0.1546554192", \
                        "-0.0004157136, -0.0013214960, -0.0036248400, -0.0094930752, -0.0243328224, -0.0615636752, -0.1546468784", \
                        "-0.0005793941, -0.0015039888, -0.0038255408, -0.0096756720, -0.0244523696, -0.0616221920, -0.1546688592", \
                        "-0.0006765002, -0.0016156419, -0.0039696126, -0.0098678634, -0.0246555120, -0.0617626928, -0.1547410144", \
                        "-0.0007352378, -0.0016807832, -0.0040499774, -0.0099827538, -0.0248316723, -0.0619736192, -0.1548973312");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.1843720000, 0.2097570000, 0.2720740000, 0.4252550000, 0.8040620000, 1.7456300000, 4.0938700000", \
                        "0.1909690000, 0.2165260000, 0.2792940000, 0.4330570000, 0.8124670000, 1.7551000000, 4.1048200000", \
                        "0.2158160000, 0.2414030000, 0.3044770000, 0.4588380000, 0.8391640000, 1.7824600000, 4.1325500000", \
                        "0.2944050000, 0.3197900000, 0.3825530000, 0.5368850000, 0.9178040000, 1.8621800000, 4.2130300000", \
                        "0.5238570000, 0.5487180000, 0.6110250000, 0.7646260000, 1.1447700000, 2.0893900000, 4.4413800000", \
                        "1.0912000000, 1.1336300000, 1.2268300000, 1.4123500000, 1.7927000000, 2.7353200000, 5.0868400000", \
                        "2.3738700000, 2.4534900000, 2.6265700000, 2.9635600000, 3.5561500000, 4.5670400000, 6.9129900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0418469000, 0.0475278000, 0.0614189000, 0.0956404000, 0.1806580000, 0.3928590000, 0.9237160000", \
                        "0.0505049000, 0.0562949000, 0.0703155000, 0.1047170000, 0.1900620000, 0.4026590000, 0.9334450000", \
                        "0.0722384000, 0.0781669000, 0.0923864000, 0.1269730000, 0.2124130000, 0.4252370000, 0.9561800000", \
                        "0.1194450000, 0.1278420000, 0.1461850000, 0.1847480000, 0.2707720000, 0.4840570000, 1.0148600000", \
                        "0.2088400000, 0.2237360000, 0.2553400000, 0.3158410000, 0.4264670000, 0.6467140000, 1.1792200000", \
                        "0.3636990000, 0.3932220000, 0.4546740000, 0.5676530000, 0.7569370000, 1.0672100000, 1.6371700000", \
                        "0.5818340000, 0.6461750000, 0.7776650000, 1.0088200000, 1.3750000000, 1.9277400000, 2.7764000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.1563270000, 0.1881950000, 0.2673020000, 0.4637880000, 0.9527000000, 2.1711800000, 5.2111900000", \
                        "0.1563270000, 0.1882910000, 0.2674720000, 0.4640790000, 0.9534020000, 2.1725800000, 5.2147300000", \
                        "0.1563330000, 0.1882740000, 0.2673040000, 0.4640480000, 0.9533730000, 2.1726300000, 5.2146400000", \
                        "0.1563500000, 0.1883030000, 0.2674610000, 0.4640410000, 0.9531190000, 2.1725300000, 5.2142500000", \
                        "0.1744530000, 0.2021540000, 0.2736860000, 0.4639680000, 0.9534700000, 2.1723200000, 5.2140200000", \
                        "0.3069170000, 0.3392880000, 0.4063630000, 0.5492570000, 0.9718510000, 2.1725700000, 5.2141100000", \
                        "0.6142740000, 0.6691000000, 0.7776230000, 0.9860050000, 1.3563700000, 2.2951500000, 5.2139900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0268029000, 0.0339034000, 0.0517075000, 0.0962575000, 0.2074540000, 0.4849580000, 1.1778800000", \
                        "0.0268031000, 0.0339133000, 0.0517225000, 0.0963525000, 0.2076830000, 0.4856090000, 1.1794000000", \
                        "0.0277993000, 0.0345513000, 0.0519086000, 0.0963597000, 0.2076150000, 0.4855770000, 1.1792800000", \
                        "0.0404819000, 0.0472409000, 0.0633259000, 0.1023930000, 0.2083420000, 0.4856140000, 1.1795400000", \
                        "0.0771714000, 0.0864998000, 0.1067390000, 0.1490280000, 0.2421060000, 0.4930210000, 1.1793500000", \
                        "0.1650070000, 0.1804980000, 0.2124330000, 0.2734560000, 0.3861410000, 0.6170490000, 1.2164500000", \
                        "0.3854500000, 0.4117460000, 0.4631780000, 0.5610100000, 0.7277200000, 1.0239900000, 1.6036100000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0082362720, 0.0092590112, 0.0117375072, 0.0177766464, 0.0327082880, 0.0699913600, 0.1630374400", \
                        "0.0080617440, 0.0090978752, 0.0116205312, 0.0177326464, 0.0327511680, 0.0700662400, 0.1631414400", \
                        "0.0078613760, 0.0088802432, 0.0113911072, 0.0175467264, 0.0326460480, 0.0700270400, 0.1631238400", \
                        "0.0077315520, 0.0087240992, 0.0111816192, 0.0172908864, 0.0324196480, 0.0698857600, 0.1630726400", \
                        "0.0076682560, 0.0086458912, 0.0110758112, 0.0171214464, 0.0321638080, 0.0696321600, 0.1629030400", \
                        "0.0076359520, 0.0086080832, 0.0110223072, 0.0170428864, 0.0320254080, 0.0693611200, 0.1626086400", \
                        "0.0076321920, 0.0085963072, 0.0110014272, 0.0170001664, 0.0319570880, 0.0692528000, 0.1623302400");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0008225520, -0.0001214096, -0.0024941168, -0.0084545360, -0.0233322432, -0.0606241472, -0.1536673760", \
                        "0.0007718064, -0.0001663744, -0.0025251104, -0.0084668976, -0.0233597392, -0.0606060576, -0.1536772000", \
                        "0.0006706880, -0.0002594720, -0.0026035360, -0.0085171104, -0.0233863376, -0.0606181792, -0.1536828960", \
                        "0.0005130208, -0.0004133632, -0.0027434736, -0.0086250688, -0.0234504816, -0.0606499264, -0.1536968768", \
                        "0.0003615344, -0.0005726704, -0.0029154240, -0.0087949312, -0.0235824656, -0.0607248336, -0.1537328736", \
                        "0.0002748864, -0.0006681584, -0.0030305024, -0.0089428256, -0.0237554448, -0.0608714768, -0.1538175520", \
                        "0.0002435136, -0.0007056624, -0.0030808512, -0.0090191120, -0.0238757936, -0.0610384176, -0.1539729648");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0605640000, 0.0726586000, 0.1019190000, 0.1731910000, 0.3492520000, 0.7881910000, 1.8863200000", \
                        "0.0695943000, 0.0818242000, 0.1115870000, 0.1835240000, 0.3601590000, 0.7996300000, 1.8975700000", \
                        "0.0983491000, 0.1103640000, 0.1398980000, 0.2123140000, 0.3899090000, 0.8306010000, 1.9281300000", \
                        "0.1841160000, 0.1959120000, 0.2247830000, 0.2965310000, 0.4743510000, 0.9160260000, 2.0136800000", \
                        "0.3919210000, 0.4144500000, 0.4595290000, 0.5404260000, 0.7171710000, 1.1577500000, 2.2572700000", \
                        "0.8687660000, 0.9138410000, 1.0023800000, 1.1568600000, 1.4033700000, 1.8465600000, 2.9453600000", \
                        "1.9787900000, 2.0744100000, 2.2578000000, 2.5687300000, 3.0471900000, 3.7520600000, 4.8908200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0388332000, 0.0451620000, 0.0603101000, 0.0967538000, 0.1859460000, 0.4072450000, 0.9600710000", \
                        "0.0465882000, 0.0529615000, 0.0682585000, 0.1048640000, 0.1943550000, 0.4162210000, 0.9691640000", \
                        "0.0691879000, 0.0752676000, 0.0903890000, 0.1271120000, 0.2167230000, 0.4386640000, 0.9916400000", \
                        "0.1202190000, 0.1298180000, 0.1503540000, 0.1904810000, 0.2798690000, 0.5018790000, 1.0548500000", \
                        "0.2078840000, 0.2249660000, 0.2612540000, 0.3311880000, 0.4544030000, 0.6806400000, 1.2333200000", \
                        "0.3472370000, 0.3795950000, 0.4473000000, 0.5752240000, 0.7941720000, 1.1487300000, 1.7384300000", \
                        "0.5131610000, 0.5792680000, 0.7150990000, 0.9644010000, 1.3744000000, 2.0121600000, 2.9925200000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0572661000, 0.0728265000, 0.1117610000, 0.2090870000, 0.4517440000, 1.0526200000, 2.5433600000", \
                        "0.0572686000, 0.0728359000, 0.1118230000, 0.2091640000, 0.4518310000, 1.0528700000, 2.5440200000", \
                        "0.0572598000, 0.0728575000, 0.1118000000, 0.2091960000, 0.4518680000, 1.0528400000, 2.5438400000", \
                        "0.0663001000, 0.0787187000, 0.1134170000, 0.2092440000, 0.4519790000, 1.0529600000, 2.5438100000", \
                        "0.1249930000, 0.1366570000, 0.1617250000, 0.2312640000, 0.4528560000, 1.0532900000, 2.5441800000", \
                        "0.2660650000, 0.2839750000, 0.3230550000, 0.4001530000, 0.5542410000, 1.0649600000, 2.5445600000", \
                        "0.6315620000, 0.6500200000, 0.7043120000, 0.8208330000, 1.0396100000, 1.4205700000, 2.6123900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012487100, 0.0031185600, 0.0077883700, 0.0194509000, 0.0485770000, 0.1213170000");
                    values("0.0338736000, 0.0412223000, 0.0596023000, 0.1057220000, 0.2213840000, 0.5107800000, 1.2337100000", \
                        "0.0336150000, 0.0410959000, 0.0596070000, 0.1057930000, 0.2215120000, 0.5113030000, 1.2348700000", \
                        "0.0342372000, 0.0410998000, 0.0589569000, 0.1056870000, 0.2214990000, 0.5112980000, 1.2348600000", \
                        "0.0538925000, 0.0612455000, 0.0773227000, 0.1142290000, 0.2216510000, 0.5111210000, 1.2350400000", \
                        "0.1045350000, 0.1160310000, 0.1391270000, 0.1842840000, 0.2734730000, 0.5203080000, 1.2348800000", \
                        "0.2233110000, 0.2418800000, 0.2797120000, 0.3498740000, 0.4776920000, 0.7090850000, 1.2855300000", \
                        "0.5173230000, 0.5501210000, 0.6099140000, 0.7228810000, 0.9193940000, 1.2710800000, 1.8755400000");
                }
            }
        }
    }
}
