/* oai211_1 at tt_025C_1v80: written by tcl/char.tcl from ngspice runs on oai211_1.rc.spice (oai211_1); do not edit. */
library ("dulab_oai211_1__tt_025C_1v80") {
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
    cell ("oai211_1") {
        leakage_power () {
            value : 1.262725e-05;
            when : "!A1&!A2&!B1&!C1";
        }
        leakage_power () {
            value : 3.106723e-05;
            when : "!A1&!A2&!B1&C1";
        }
        leakage_power () {
            value : 3.209780e-05;
            when : "!A1&!A2&B1&!C1";
        }
        leakage_power () {
            value : 2.980618e-04;
            when : "!A1&!A2&B1&C1";
        }
        leakage_power () {
            value : 1.780430e-05;
            when : "!A1&A2&!B1&!C1";
        }
        leakage_power () {
            value : 1.573586e-04;
            when : "!A1&A2&!B1&C1";
        }
        leakage_power () {
            value : 2.048714e-04;
            when : "!A1&A2&B1&!C1";
        }
        leakage_power () {
            value : 8.121514e-03;
            when : "!A1&A2&B1&C1";
        }
        leakage_power () {
            value : 1.780432e-05;
            when : "A1&!A2&!B1&!C1";
        }
        leakage_power () {
            value : 1.573595e-04;
            when : "A1&!A2&!B1&C1";
        }
        leakage_power () {
            value : 2.048714e-04;
            when : "A1&!A2&B1&!C1";
        }
        leakage_power () {
            value : 5.539308e-03;
            when : "A1&!A2&B1&C1";
        }
        leakage_power () {
            value : 1.780432e-05;
            when : "A1&A2&!B1&!C1";
        }
        leakage_power () {
            value : 1.573599e-04;
            when : "A1&A2&!B1&C1";
        }
        leakage_power () {
            value : 2.048714e-04;
            when : "A1&A2&B1&!C1";
        }
        leakage_power () {
            value : 8.114469e-03;
            when : "A1&A2&B1&C1";
        }
        area : 7.5072000000;
        cell_footprint : "dulab__oai211";
        cell_leakage_power : 1.455578e-03;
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
            capacitance : 0.0024508583;
            rise_capacitance : 0.0024637722;
            fall_capacitance : 0.0024379444;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0035625240, -0.0035456760, -0.0035409960, -0.0035389260, -0.0035380620, -0.0035376660, -0.0035375040");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0035047620, 0.0035247960, 0.0035306640, 0.0035336520, 0.0035352720, 0.0035356680, 0.0035358480");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0025284222;
            rise_capacitance : 0.0025409111;
            fall_capacitance : 0.0025159333;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0034963380, -0.0034909020, -0.0034888680, -0.0034882560, -0.0034881480, -0.0034884180, -0.0034884180");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0034736580, 0.0034828020, 0.0034848540, 0.0034860420, 0.0034865100, 0.0034866720, 0.0034866720");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0025919750;
            rise_capacitance : 0.0026035389;
            fall_capacitance : 0.0025804111;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0035870940, -0.0035712000, -0.0035661960, -0.0035640360, -0.0035632980, -0.0035628120, -0.0035626140");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0035333100, 0.0035504280, 0.0035560980, 0.0035587260, 0.0035600220, 0.0035605080, 0.0035607240");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C1") {
            direction : "input";
            capacitance : 0.0026502917;
            rise_capacitance : 0.0026511222;
            fall_capacitance : 0.0026494611;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0030691260, -0.0030464100, -0.0030377160, -0.0030293640, -0.0030172500, -0.0029982420, -0.0029712960");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0041944500, 0.0042130080, 0.0042187140, 0.0042212160, 0.0042220980, 0.0042216480, 0.0042206220");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 | A2) & B1 & C1)";
            max_capacitance : 0.0625044253;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0196086600, 0.0206738082, 0.0231226164, 0.0287294670, 0.0416057220, 0.0712029600, 0.1391995260", \
                        "0.0195166800, 0.0205854282, 0.0230378364, 0.0286479270, 0.0415339020, 0.0711097200, 0.1390861260", \
                        "0.0194211000, 0.0204945282, 0.0229573764, 0.0285699870, 0.0414667620, 0.0710514000, 0.1390267260", \
                        "0.0193330800, 0.0204032682, 0.0228697164, 0.0285105870, 0.0414005220, 0.0710082000, 0.1389907260", \
                        "0.0192906000, 0.0203570082, 0.0228085164, 0.0284364270, 0.0413476020, 0.0709596000, 0.1389655260", \
                        "0.0193435200, 0.0204041682, 0.0228437964, 0.0284493870, 0.0413504820, 0.0709495200, 0.1389457260", \
                        "0.0198284400, 0.0208656882, 0.0232599564, 0.0287811270, 0.0415803420, 0.0710839800, 0.1390321260");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0026559540, 0.0016065882, -0.0008157636, -0.0063886410, -0.0192277980, -0.0487552500, -0.1166738760", \
                        "0.0025739820, 0.0015259122, -0.0008881776, -0.0064454130, -0.0192568140, -0.0487545660, -0.1166548500", \
                        "0.0024568740, 0.0014153742, -0.0009868896, -0.0065299230, -0.0193272120, -0.0488154420, -0.1167105060", \
                        "0.0023054040, 0.0012732822, -0.0011133936, -0.0066338730, -0.0194012820, -0.0488673540, -0.1167485580", \
                        "0.0021468780, 0.0011146842, -0.0012665916, -0.0067691790, -0.0195043140, -0.0489334140, -0.1167875100", \
                        "0.0020699640, 0.0010291302, -0.0013672656, -0.0068887170, -0.0196227360, -0.0490249620, -0.1168433640", \
                        "0.0023161140, 0.0012577662, -0.0011744856, -0.0067556970, -0.0195716160, -0.0490347540, -0.1168676820");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1335380000, 0.1446490000, 0.1697200000, 0.2259740000, 0.3528450000, 0.6412430000, 1.3017500000", \
                        "0.1388460000, 0.1499850000, 0.1751280000, 0.2314620000, 0.3585150000, 0.6473110000, 1.3083600000", \
                        "0.1511990000, 0.1623900000, 0.1876260000, 0.2440590000, 0.3712560000, 0.6601890000, 1.3213000000", \
                        "0.1780580000, 0.1892390000, 0.2145330000, 0.2711500000, 0.3984920000, 0.6876450000, 1.3489100000", \
                        "0.2390310000, 0.2502320000, 0.2753710000, 0.3322500000, 0.4598150000, 0.7492380000, 1.4107700000", \
                        "0.3564830000, 0.3709620000, 0.4022960000, 0.4677840000, 0.6003270000, 0.8903860000, 1.5524200000", \
                        "0.5607490000, 0.5817990000, 0.6266300000, 0.7169060000, 0.8893620000, 1.2128800000, 1.8783000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0697859000, 0.0756079000, 0.0887098000, 0.1181330000, 0.1846030000, 0.3360960000, 0.6836220000", \
                        "0.0742362000, 0.0800692000, 0.0931928000, 0.1226630000, 0.1891960000, 0.3408660000, 0.6886370000", \
                        "0.0830716000, 0.0889439000, 0.1021330000, 0.1316310000, 0.1982420000, 0.3499620000, 0.6977500000", \
                        "0.0996205000, 0.1056820000, 0.1190490000, 0.1487320000, 0.2154730000, 0.3673100000, 0.7151910000", \
                        "0.1261410000, 0.1332560000, 0.1487360000, 0.1816930000, 0.2509640000, 0.4031550000, 0.7512120000", \
                        "0.1597420000, 0.1698820000, 0.1912360000, 0.2338630000, 0.3167650000, 0.4819340000, 0.8320300000", \
                        "0.1742060000, 0.1905720000, 0.2248260000, 0.2914490000, 0.4114760000, 0.6199330000, 1.0103100000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1237090000, 0.1378720000, 0.1703780000, 0.2451200000, 0.4171760000, 0.8131150000, 1.7235400000", \
                        "0.1236990000, 0.1378640000, 0.1703830000, 0.2452230000, 0.4174720000, 0.8135710000, 1.7251500000", \
                        "0.1236780000, 0.1378510000, 0.1703850000, 0.2452070000, 0.4175000000, 0.8136660000, 1.7243900000", \
                        "0.1233720000, 0.1376240000, 0.1703150000, 0.2451240000, 0.4175000000, 0.8139060000, 1.7247600000", \
                        "0.1318240000, 0.1448850000, 0.1753120000, 0.2471310000, 0.4174800000, 0.8137130000, 1.7253100000", \
                        "0.1731890000, 0.1861220000, 0.2150000000, 0.2792170000, 0.4340400000, 0.8148070000, 1.7253400000", \
                        "0.2629430000, 0.2788530000, 0.3130900000, 0.3861520000, 0.5357650000, 0.8729440000, 1.7315700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0527880000, 0.0601281000, 0.0770156000, 0.1159280000, 0.2055260000, 0.4116920000, 0.8858970000", \
                        "0.0527976000, 0.0601242000, 0.0770227000, 0.1159670000, 0.2056740000, 0.4118230000, 0.8866710000", \
                        "0.0528163000, 0.0601448000, 0.0770304000, 0.1159670000, 0.2056580000, 0.4118600000, 0.8866010000", \
                        "0.0550607000, 0.0620892000, 0.0784301000, 0.1164880000, 0.2056980000, 0.4121100000, 0.8868520000", \
                        "0.0670668000, 0.0740854000, 0.0900961000, 0.1263630000, 0.2107960000, 0.4126610000, 0.8867660000", \
                        "0.1004870000, 0.1081550000, 0.1250610000, 0.1621200000, 0.2436950000, 0.4316330000, 0.8898880000", \
                        "0.1735280000, 0.1836900000, 0.2053160000, 0.2491540000, 0.3367090000, 0.5203210000, 0.9436110000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0176130000, 0.0186801282, 0.0211312764, 0.0267415470, 0.0396199620, 0.0692137800, 0.1371979260", \
                        "0.0174787200, 0.0185528682, 0.0210133764, 0.0266200470, 0.0395038620, 0.0690737400, 0.1370323260", \
                        "0.0173188800, 0.0184000482, 0.0208585764, 0.0265023270, 0.0394111620, 0.0690057000, 0.1369513260", \
                        "0.0171734760, 0.0182490282, 0.0207098964, 0.0263876670, 0.0392999220, 0.0689272200, 0.1369009260", \
                        "0.0171630180, 0.0182268882, 0.0206623764, 0.0262861470, 0.0392007420, 0.0688348800, 0.1368379260", \
                        "0.0174666600, 0.0185098482, 0.0209134764, 0.0264557070, 0.0392781420, 0.0688293000, 0.1368109260", \
                        "0.0185358600, 0.0195477282, 0.0218894364, 0.0273177270, 0.0399392820, 0.0692294400, 0.1369909260");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0012970620, 0.0002660742, -0.0021288456, -0.0076771530, -0.0204853860, -0.0499863240, -0.1178569620", \
                        "0.0012464820, 0.0002305782, -0.0021376476, -0.0076578930, -0.0204431400, -0.0499405140, -0.1178560260", \
                        "0.0010685160, 0.0000739782, -0.0022572756, -0.0077239350, -0.0204608700, -0.0499245840, -0.1178219160", \
                        "0.0007874406, -0.0002000862, -0.0025031214, -0.0079078950, -0.0205704360, -0.0499724100, -0.1178322300", \
                        "0.0005173578, -0.0004866624, -0.0028077642, -0.0082034982, -0.0207975780, -0.0501062400, -0.1178962200", \
                        "0.0004038822, -0.0006274368, -0.0029984274, -0.0084629034, -0.0210865410, -0.0503388540, -0.1180336680", \
                        "0.0007351578, -0.0003356172, -0.0027827910, -0.0083708820, -0.0211552470, -0.0505173348, -0.1182035880");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1209430000, 0.1320680000, 0.1571500000, 0.2133980000, 0.3402020000, 0.6284670000, 1.2887900000", \
                        "0.1249660000, 0.1361500000, 0.1613450000, 0.2177480000, 0.3447730000, 0.6334570000, 1.2943100000", \
                        "0.1360130000, 0.1472630000, 0.1725420000, 0.2291780000, 0.3564500000, 0.6453230000, 1.3062800000", \
                        "0.1638320000, 0.1750470000, 0.2003520000, 0.2571400000, 0.3846420000, 0.6738520000, 1.3350900000", \
                        "0.2319610000, 0.2427380000, 0.2676490000, 0.3240420000, 0.4513490000, 0.7406610000, 1.4020900000", \
                        "0.3614210000, 0.3773370000, 0.4112140000, 0.4789980000, 0.6087530000, 0.8968680000, 1.5577600000", \
                        "0.5711850000, 0.5949200000, 0.6457350000, 0.7475570000, 0.9365550000, 1.2627800000, 1.9204200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0567478000, 0.0622220000, 0.0745571000, 0.1024300000, 0.1659170000, 0.3114760000, 0.6463670000", \
                        "0.0614881000, 0.0670368000, 0.0794947000, 0.1075540000, 0.1712680000, 0.3171830000, 0.6523660000", \
                        "0.0703095000, 0.0759718000, 0.0885980000, 0.1168830000, 0.1808270000, 0.3268910000, 0.6621310000", \
                        "0.0859434000, 0.0920815000, 0.1054510000, 0.1341660000, 0.1984620000, 0.3447880000, 0.6802810000", \
                        "0.1088220000, 0.1164520000, 0.1326660000, 0.1660310000, 0.2345340000, 0.3814920000, 0.7173570000", \
                        "0.1317530000, 0.1434650000, 0.1675000000, 0.2136570000, 0.2985960000, 0.4616760000, 0.8004860000", \
                        "0.1256870000, 0.1450940000, 0.1844650000, 0.2585640000, 0.3863220000, 0.5987970000, 0.9827050000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1237240000, 0.1378790000, 0.1703850000, 0.2451260000, 0.4171860000, 0.8131170000, 1.7235500000", \
                        "0.1237160000, 0.1378740000, 0.1703860000, 0.2451860000, 0.4174830000, 0.8136300000, 1.7253200000", \
                        "0.1237070000, 0.1378670000, 0.1704360000, 0.2452320000, 0.4174080000, 0.8138850000, 1.7251200000", \
                        "0.1227560000, 0.1372660000, 0.1703290000, 0.2451290000, 0.4174900000, 0.8138670000, 1.7252900000", \
                        "0.1366510000, 0.1487980000, 0.1779070000, 0.2473980000, 0.4174390000, 0.8136700000, 1.7251600000", \
                        "0.1957130000, 0.2094890000, 0.2391700000, 0.2972990000, 0.4405750000, 0.8145770000, 1.7245500000", \
                        "0.2999180000, 0.3200900000, 0.3626560000, 0.4438920000, 0.5930180000, 0.8993690000, 1.7314400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0403851000, 0.0474484000, 0.0637460000, 0.1013040000, 0.1876920000, 0.3862780000, 0.8430070000", \
                        "0.0403914000, 0.0474532000, 0.0637469000, 0.1013710000, 0.1878800000, 0.3865130000, 0.8442250000", \
                        "0.0405194000, 0.0475425000, 0.0638466000, 0.1013400000, 0.1878130000, 0.3867790000, 0.8440940000", \
                        "0.0441641000, 0.0506496000, 0.0660711000, 0.1022690000, 0.1878420000, 0.3867510000, 0.8441590000", \
                        "0.0581653000, 0.0647923000, 0.0799298000, 0.1144670000, 0.1942410000, 0.3875210000, 0.8442150000", \
                        "0.0942092000, 0.1016980000, 0.1182170000, 0.1534710000, 0.2308440000, 0.4092580000, 0.8477970000", \
                        "0.1697810000, 0.1798000000, 0.2012450000, 0.2440540000, 0.3281540000, 0.5035840000, 0.9064230000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0151813980, 0.0162580482, 0.0187189164, 0.0243295470, 0.0371771820, 0.0667065600, 0.1346311260", \
                        "0.0150536700, 0.0161487882, 0.0186386364, 0.0243038070, 0.0372031020, 0.0667614600, 0.1346491260", \
                        "0.0148336560, 0.0159356502, 0.0184505364, 0.0241495470, 0.0371096820, 0.0667069200, 0.1346419260", \
                        "0.0146270880, 0.0157171842, 0.0182186964, 0.0239376870, 0.0369289620, 0.0666050400, 0.1345861260", \
                        "0.0146081700, 0.0156722202, 0.0181249164, 0.0237625470, 0.0367329420, 0.0664300800, 0.1344601260", \
                        "0.0149767740, 0.0160094322, 0.0183997764, 0.0239371470, 0.0367342020, 0.0663183000, 0.1343413260", \
                        "0.0162355140, 0.0172223082, 0.0195197364, 0.0248888070, 0.0374506020, 0.0666903600, 0.1344367260");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0028641600, 0.0018277722, -0.0005753196, -0.0061130610, -0.0189500580, -0.0484647480, -0.1163437740", \
                        "0.0027803880, 0.0017510202, -0.0006313716, -0.0061479450, -0.0189263340, -0.0484037280, -0.1162927620", \
                        "0.0026371800, 0.0016164882, -0.0007503516, -0.0062438310, -0.0189873720, -0.0484366500, -0.1163087640", \
                        "0.0024308280, 0.0014122782, -0.0009446796, -0.0064113390, -0.0191063520, -0.0485058240, -0.1163439900", \
                        "0.0022451040, 0.0012177522, -0.0011514996, -0.0066227850, -0.0192924540, -0.0486345960, -0.1164157020", \
                        "0.0022286340, 0.0011845782, -0.0012166416, -0.0067391190, -0.0194581440, -0.0488035620, -0.1165352760", \
                        "0.0027729360, 0.0016903422, -0.0007829856, -0.0064212210, -0.0192977100, -0.0487979460, -0.1166105520");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0507161000, 0.0562828000, 0.0688178000, 0.0970023000, 0.1608540000, 0.3070210000, 0.6429040000", \
                        "0.0561745000, 0.0618140000, 0.0744841000, 0.1029630000, 0.1671480000, 0.3135840000, 0.6496560000", \
                        "0.0691791000, 0.0748421000, 0.0876025000, 0.1162290000, 0.1806660000, 0.3273330000, 0.6634990000", \
                        "0.1007670000, 0.1063480000, 0.1189050000, 0.1474720000, 0.2120920000, 0.3590240000, 0.6954490000", \
                        "0.1590480000, 0.1678340000, 0.1859350000, 0.2205110000, 0.2857040000, 0.4325960000, 0.7692120000", \
                        "0.2543740000, 0.2682600000, 0.2969300000, 0.3514990000, 0.4463650000, 0.6038850000, 0.9400290000", \
                        "0.4130040000, 0.4344530000, 0.4791980000, 0.5654890000, 0.7165640000, 0.9593680000, 1.3363700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0616378000, 0.0675240000, 0.0807187000, 0.1102320000, 0.1767360000, 0.3281960000, 0.6756420000", \
                        "0.0658368000, 0.0717585000, 0.0850302000, 0.1147010000, 0.1813880000, 0.3331630000, 0.6809870000", \
                        "0.0746328000, 0.0806000000, 0.0939646000, 0.1237670000, 0.1906350000, 0.3425460000, 0.6904640000", \
                        "0.0939614000, 0.1003420000, 0.1139310000, 0.1439160000, 0.2111460000, 0.3633470000, 0.7114650000", \
                        "0.1257650000, 0.1340710000, 0.1516010000, 0.1871220000, 0.2579970000, 0.4109540000, 0.7595600000", \
                        "0.1621840000, 0.1749110000, 0.2015140000, 0.2533500000, 0.3476370000, 0.5188200000, 0.8698890000", \
                        "0.1804000000, 0.2003080000, 0.2419330000, 0.3228240000, 0.4675850000, 0.7092320000, 1.1169800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0601163000, 0.0679513000, 0.0858410000, 0.1263640000, 0.2181420000, 0.4280800000, 0.9105960000", \
                        "0.0600752000, 0.0679253000, 0.0858409000, 0.1263870000, 0.2182250000, 0.4282910000, 0.9117540000", \
                        "0.0597354000, 0.0677158000, 0.0857753000, 0.1264110000, 0.2182440000, 0.4282590000, 0.9114510000", \
                        "0.0671221000, 0.0736220000, 0.0891607000, 0.1269010000, 0.2182670000, 0.4283390000, 0.9117210000", \
                        "0.1013430000, 0.1069980000, 0.1188710000, 0.1480930000, 0.2253980000, 0.4283790000, 0.9117920000", \
                        "0.1668680000, 0.1748950000, 0.1918260000, 0.2255700000, 0.2889730000, 0.4545290000, 0.9115300000", \
                        "0.2755500000, 0.2884730000, 0.3154580000, 0.3675920000, 0.4594000000, 0.6166200000, 0.9838200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0527349000, 0.0600827000, 0.0769939000, 0.1159170000, 0.2055210000, 0.4116890000, 0.8858910000", \
                        "0.0527353000, 0.0600810000, 0.0769918000, 0.1159650000, 0.2056570000, 0.4120790000, 0.8868440000", \
                        "0.0526600000, 0.0600440000, 0.0769804000, 0.1159420000, 0.2056520000, 0.4120530000, 0.8866870000", \
                        "0.0571460000, 0.0638667000, 0.0796341000, 0.1169270000, 0.2056690000, 0.4120740000, 0.8865470000", \
                        "0.0773421000, 0.0843250000, 0.0997814000, 0.1335100000, 0.2134230000, 0.4125370000, 0.8868100000", \
                        "0.1209920000, 0.1298260000, 0.1486170000, 0.1871490000, 0.2653750000, 0.4396940000, 0.8894860000", \
                        "0.2016830000, 0.2144480000, 0.2411200000, 0.2939830000, 0.3904800000, 0.5718410000, 0.9638320000");
                }
            }
            internal_power () {
                related_pin : "C1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0122169420, 0.0133508502, 0.0158828364, 0.0215564670, 0.0344366820, 0.0639622800, 0.1318717260", \
                        "0.0120077280, 0.0131582322, 0.0157341564, 0.0214922070, 0.0344606220, 0.0640373400, 0.1319311260", \
                        "0.0117456660, 0.0128869002, 0.0154729764, 0.0212744070, 0.0343317420, 0.0639855000, 0.1319203260", \
                        "0.0115524000, 0.0126579042, 0.0151968564, 0.0209842470, 0.0340804620, 0.0638328600, 0.1318519260", \
                        "0.0115659540, 0.0126308322, 0.0150908364, 0.0207554670, 0.0337935420, 0.0635698800, 0.1316935260", \
                        "0.0119755620, 0.0129999942, 0.0153784764, 0.0209113470, 0.0337312620, 0.0633650400, 0.1314685260", \
                        "0.0133034220, 0.0142669962, 0.0165286764, 0.0218630070, 0.0344098620, 0.0636732000, 0.1314883260");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0027811440, 0.0017562402, -0.0006316596, -0.0061584750, -0.0189864900, -0.0484965180, -0.1163707920", \
                        "0.0026819460, 0.0016613262, -0.0007061076, -0.0062043930, -0.0189651060, -0.0484319700, -0.1163147220", \
                        "0.0025104420, 0.0014962662, -0.0008549856, -0.0063258390, -0.0190436940, -0.0484733520, -0.1163346300", \
                        "0.0022939380, 0.0012771702, -0.0010697436, -0.0065170530, -0.0191845260, -0.0485569800, -0.1163766780", \
                        "0.0021545640, 0.0011233602, -0.0012503376, -0.0067215690, -0.0193793940, -0.0486986580, -0.1164568140", \
                        "0.0023345100, 0.0012739302, -0.0011568456, -0.0067212450, -0.0194812380, -0.0488424420, -0.1165691880", \
                        "0.0033393240, 0.0022282182, -0.0003058056, -0.0060418530, -0.0190502820, -0.0486757260, -0.1165638420");
                }
            }
            timing () {
                related_pin : "C1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0403615000, 0.0460766000, 0.0587712000, 0.0870959000, 0.1512480000, 0.2984190000, 0.6363330000", \
                        "0.0454933000, 0.0512746000, 0.0641543000, 0.0928978000, 0.1574620000, 0.3046550000, 0.6426380000", \
                        "0.0584143000, 0.0641093000, 0.0769957000, 0.1059030000, 0.1708310000, 0.3183640000, 0.6563150000", \
                        "0.0881589000, 0.0948944000, 0.1081950000, 0.1368480000, 0.2019260000, 0.3498590000, 0.6882120000", \
                        "0.1379380000, 0.1485150000, 0.1695360000, 0.2078870000, 0.2751600000, 0.4230250000, 0.7616870000", \
                        "0.2193000000, 0.2360520000, 0.2695040000, 0.3304430000, 0.4318380000, 0.5937860000, 0.9323840000", \
                        "0.3572790000, 0.3828120000, 0.4345030000, 0.5305600000, 0.6922610000, 0.9442830000, 1.3279400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0509555000, 0.0568836000, 0.0701437000, 0.0997245000, 0.1662580000, 0.3176850000, 0.6650900000", \
                        "0.0547961000, 0.0607663000, 0.0741168000, 0.1039130000, 0.1707000000, 0.3225400000, 0.6704150000", \
                        "0.0641466000, 0.0701212000, 0.0835362000, 0.1134590000, 0.1804490000, 0.3324560000, 0.6804270000", \
                        "0.0868539000, 0.0931756000, 0.1063350000, 0.1358560000, 0.2030290000, 0.3552450000, 0.7033860000", \
                        "0.1185970000, 0.1279560000, 0.1475120000, 0.1857480000, 0.2560700000, 0.4081470000, 0.7563340000", \
                        "0.1505910000, 0.1647670000, 0.1943500000, 0.2520330000, 0.3558850000, 0.5321760000, 0.8794310000", \
                        "0.1621030000, 0.1833640000, 0.2280540000, 0.3155430000, 0.4734250000, 0.7381340000, 1.1650100000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0492077000, 0.0573020000, 0.0756788000, 0.1169560000, 0.2097190000, 0.4211440000, 0.9068560000", \
                        "0.0492010000, 0.0572987000, 0.0756899000, 0.1169760000, 0.2097510000, 0.4211730000, 0.9072650000", \
                        "0.0495154000, 0.0572205000, 0.0756796000, 0.1169950000, 0.2097960000, 0.4213090000, 0.9074130000", \
                        "0.0612098000, 0.0670190000, 0.0816117000, 0.1183950000, 0.2098200000, 0.4213400000, 0.9074840000", \
                        "0.0988103000, 0.1043170000, 0.1163990000, 0.1432120000, 0.2187550000, 0.4214010000, 0.9075080000", \
                        "0.1643590000, 0.1722820000, 0.1891570000, 0.2228030000, 0.2865920000, 0.4492900000, 0.9074600000", \
                        "0.2723240000, 0.2849210000, 0.3116520000, 0.3641830000, 0.4567700000, 0.6153150000, 0.9813090000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0524076000, 0.0598204000, 0.0768326000, 0.1158750000, 0.2055240000, 0.4116920000, 0.8858960000", \
                        "0.0522809000, 0.0597272000, 0.0767925000, 0.1158850000, 0.2056190000, 0.4120680000, 0.8865630000", \
                        "0.0511691000, 0.0586113000, 0.0762541000, 0.1158080000, 0.2056380000, 0.4121140000, 0.8866500000", \
                        "0.0594921000, 0.0657219000, 0.0805272000, 0.1165610000, 0.2054600000, 0.4120840000, 0.8865570000", \
                        "0.0850271000, 0.0927966000, 0.1092790000, 0.1426680000, 0.2174270000, 0.4123440000, 0.8868100000", \
                        "0.1333570000, 0.1441580000, 0.1663030000, 0.2096080000, 0.2906400000, 0.4547920000, 0.8897010000", \
                        "0.2165860000, 0.2336190000, 0.2666690000, 0.3303180000, 0.4405190000, 0.6318520000, 1.0035800000");
                }
            }
        }
    }
}
