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
            value : 1.346670e-05;
            when : "!A1&!A2&!B1&!C1";
        }
        leakage_power () {
            value : 3.190667e-05;
            when : "!A1&!A2&!B1&C1";
        }
        leakage_power () {
            value : 3.293726e-05;
            when : "!A1&!A2&B1&!C1";
        }
        leakage_power () {
            value : 2.989012e-04;
            when : "!A1&!A2&B1&C1";
        }
        leakage_power () {
            value : 1.864377e-05;
            when : "!A1&A2&!B1&!C1";
        }
        leakage_power () {
            value : 1.581981e-04;
            when : "!A1&A2&!B1&C1";
        }
        leakage_power () {
            value : 2.057109e-04;
            when : "!A1&A2&B1&!C1";
        }
        leakage_power () {
            value : 8.121965e-03;
            when : "!A1&A2&B1&C1";
        }
        leakage_power () {
            value : 1.864379e-05;
            when : "A1&!A2&!B1&!C1";
        }
        leakage_power () {
            value : 1.581988e-04;
            when : "A1&!A2&!B1&C1";
        }
        leakage_power () {
            value : 2.057109e-04;
            when : "A1&!A2&B1&!C1";
        }
        leakage_power () {
            value : 5.539758e-03;
            when : "A1&!A2&B1&C1";
        }
        leakage_power () {
            value : 1.864379e-05;
            when : "A1&A2&!B1&!C1";
        }
        leakage_power () {
            value : 1.581992e-04;
            when : "A1&A2&!B1&C1";
        }
        leakage_power () {
            value : 2.057109e-04;
            when : "A1&A2&B1&!C1";
        }
        leakage_power () {
            value : 8.114937e-03;
            when : "A1&A2&B1&C1";
        }
        area : 7.5072000000;
        cell_footprint : "dulab__oai211";
        cell_leakage_power : 1.456346e-03;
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
            capacitance : 0.0024508472;
            rise_capacitance : 0.0024637667;
            fall_capacitance : 0.0024379278;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0035627400, -0.0035457120, -0.0035410140, -0.0035389440, -0.0035380620, -0.0035376840, -0.0035375220");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0035046720, 0.0035248140, 0.0035306640, 0.0035336520, 0.0035352540, 0.0035356500, 0.0035358480");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0025283917;
            rise_capacitance : 0.0025408778;
            fall_capacitance : 0.0025159056;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0034971840, -0.0034910640, -0.0034889580, -0.0034883100, -0.0034881840, -0.0034883100, -0.0034884180");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0034732620, 0.0034826580, 0.0034848000, 0.0034860060, 0.0034864560, 0.0034865640, 0.0034866720");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0025873750;
            rise_capacitance : 0.0025989722;
            fall_capacitance : 0.0025757778;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0035829180, -0.0035664120, -0.0035613180, -0.0035592660, -0.0035583660, -0.0035578800, -0.0035576460");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0035280180, 0.0035453160, 0.0035510580, 0.0035537220, 0.0035550540, 0.0035555580, 0.0035557740");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C1") {
            direction : "input";
            capacitance : 0.0026071972;
            rise_capacitance : 0.0026080278;
            fall_capacitance : 0.0026063667;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0030128580, -0.0029892780, -0.0029805480, -0.0029721420, -0.0029599020, -0.0029409120, -0.0029140020");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0041335560, 0.0041522220, 0.0041580720, 0.0041606460, 0.0041615640, 0.0041611320, 0.0041601060");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 | A2) & B1 & C1)";
            max_capacitance : 0.0619353692;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0200410200, 0.0211056282, 0.0235528164, 0.0291602070, 0.0420361020, 0.0716311800, 0.1396261260", \
                        "0.0199490400, 0.0210172482, 0.0234674964, 0.0290846070, 0.0419806620, 0.0715806000, 0.1396027260", \
                        "0.0198559800, 0.0209279682, 0.0233886564, 0.0290194470, 0.0419270220, 0.0715397400, 0.1395397260", \
                        "0.0197672400, 0.0208383282, 0.0233031564, 0.0289434870, 0.0418706820, 0.0715140000, 0.1395595260", \
                        "0.0197245800, 0.0207908082, 0.0232417764, 0.0288754470, 0.0418053420, 0.0714661200, 0.1395397260", \
                        "0.0197767800, 0.0208370682, 0.0232766964, 0.0288844470, 0.0417797820, 0.0714200400, 0.1395019260", \
                        "0.0202510800, 0.0212895882, 0.0236858364, 0.0292224870, 0.0420181020, 0.0715399200, 0.1395325260");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0033444360, 0.0022948902, -0.0001277136, -0.0057010590, -0.0185403240, -0.0480683520, -0.1159870500", \
                        "0.0032624460, 0.0022138542, -0.0002009916, -0.0057646530, -0.0185767920, -0.0480713760, -0.1159938360", \
                        "0.0031494600, 0.0021067002, -0.0002975076, -0.0058462830, -0.0186469380, -0.0481394880, -0.1160303580", \
                        "0.0030042900, 0.0019700802, -0.0004194756, -0.0059440050, -0.0187159140, -0.0481848480, -0.1160670780", \
                        "0.0028477080, 0.0018143622, -0.0005691996, -0.0060774210, -0.0188171280, -0.0482483340, -0.1161043380", \
                        "0.0027679860, 0.0017266302, -0.0006707736, -0.0061939170, -0.0189328140, -0.0483382080, -0.1161586800", \
                        "0.0030052980, 0.0019469682, -0.0004845996, -0.0060662790, -0.0188820360, -0.0483466320, -0.1161820620");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1394690000, 0.1505640000, 0.1756150000, 0.2319240000, 0.3589710000, 0.6478010000, 1.3092800000", \
                        "0.1447770000, 0.1559020000, 0.1810210000, 0.2374170000, 0.3645640000, 0.6535450000, 1.3147600000", \
                        "0.1571510000, 0.1683170000, 0.1935290000, 0.2500610000, 0.3773900000, 0.6666080000, 1.3281600000", \
                        "0.1840030000, 0.1951740000, 0.2204440000, 0.2771050000, 0.4046540000, 0.6941660000, 1.3562100000", \
                        "0.2450050000, 0.2560940000, 0.2812570000, 0.3380080000, 0.4657530000, 0.7555540000, 1.4179300000", \
                        "0.3641960000, 0.3784300000, 0.4093200000, 0.4739880000, 0.6058420000, 0.8962840000, 1.5592100000", \
                        "0.5720230000, 0.5925610000, 0.6365100000, 0.7255740000, 0.8964160000, 1.2185500000, 1.8841700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0723428000, 0.0781751000, 0.0913012000, 0.1207550000, 0.1872240000, 0.3386040000, 0.6857790000", \
                        "0.0767951000, 0.0826362000, 0.0957814000, 0.1252510000, 0.1917380000, 0.3430720000, 0.6897920000", \
                        "0.0856433000, 0.0915193000, 0.1047240000, 0.1342870000, 0.2008800000, 0.3524640000, 0.6996290000", \
                        "0.1022790000, 0.1082890000, 0.1216370000, 0.1513380000, 0.2180860000, 0.3698080000, 0.7173190000", \
                        "0.1293340000, 0.1363670000, 0.1517260000, 0.1844650000, 0.2535120000, 0.4055610000, 0.7532480000", \
                        "0.1645790000, 0.1744740000, 0.1954070000, 0.2374780000, 0.3197720000, 0.4843140000, 0.8338650000", \
                        "0.1824450000, 0.1983290000, 0.2317510000, 0.2972530000, 0.4159030000, 0.6231210000, 1.0121200000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1315120000, 0.1457250000, 0.1783590000, 0.2534330000, 0.4262580000, 0.8239940000, 1.7385900000", \
                        "0.1315060000, 0.1457200000, 0.1783610000, 0.2534310000, 0.4262590000, 0.8239990000, 1.7385900000", \
                        "0.1314880000, 0.1457010000, 0.1783650000, 0.2534370000, 0.4262750000, 0.8240000000, 1.7385900000", \
                        "0.1312090000, 0.1455060000, 0.1783090000, 0.2534400000, 0.4262820000, 0.8239980000, 1.7386000000", \
                        "0.1389400000, 0.1521240000, 0.1828330000, 0.2549910000, 0.4262640000, 0.8240010000, 1.7386000000", \
                        "0.1801460000, 0.1930150000, 0.2218520000, 0.2858750000, 0.4416080000, 0.8249430000, 1.7386100000", \
                        "0.2712250000, 0.2868710000, 0.3207310000, 0.3921200000, 0.5416240000, 0.8807480000, 1.7449400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0568530000, 0.0641161000, 0.0808675000, 0.1195010000, 0.2085440000, 0.4135500000, 0.8851910000", \
                        "0.0568530000, 0.0641221000, 0.0808635000, 0.1194970000, 0.2085500000, 0.4135610000, 0.8851810000", \
                        "0.0568860000, 0.0641462000, 0.0808853000, 0.1195070000, 0.2085550000, 0.4135630000, 0.8851910000", \
                        "0.0589316000, 0.0659191000, 0.0821611000, 0.1199950000, 0.2085780000, 0.4135570000, 0.8851790000", \
                        "0.0709049000, 0.0778489000, 0.0936953000, 0.1295140000, 0.2135260000, 0.4140900000, 0.8852050000", \
                        "0.1046330000, 0.1121060000, 0.1287100000, 0.1651130000, 0.2461380000, 0.4328780000, 0.8883130000", \
                        "0.1790080000, 0.1888380000, 0.2098140000, 0.2527110000, 0.3386850000, 0.5211830000, 0.9413610000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0180439200, 0.0191115882, 0.0215620164, 0.0271730070, 0.0400534020, 0.0696483000, 0.1376335260", \
                        "0.0179114400, 0.0189848682, 0.0214432164, 0.0270684270, 0.0399650220, 0.0695550600, 0.1375057260", \
                        "0.0177561000, 0.0188352882, 0.0213083964, 0.0269566470, 0.0398800620, 0.0695008800, 0.1374877260", \
                        "0.0176110200, 0.0186867882, 0.0211615164, 0.0268218270, 0.0397745820, 0.0694362600, 0.1374841260", \
                        "0.0175978800, 0.0186608682, 0.0211076964, 0.0267341670, 0.0396736020, 0.0693534600, 0.1374409260", \
                        "0.0178945200, 0.0189382482, 0.0213454764, 0.0269030070, 0.0397387620, 0.0693351000, 0.1374013260", \
                        "0.0189451800, 0.0199592082, 0.0223039764, 0.0277427070, 0.0403824420, 0.0697204800, 0.1375651260");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0019849140, 0.0009502902, -0.0014490216, -0.0070015050, -0.0198132300, -0.0493192620, -0.1171947960", \
                        "0.0019451880, 0.0009232542, -0.0014522616, -0.0069749190, -0.0197631900, -0.0492616980, -0.1171955700", \
                        "0.0017849700, 0.0007821702, -0.0015595056, -0.0070362090, -0.0197801640, -0.0492466320, -0.1171425420", \
                        "0.0015130800, 0.0005193882, -0.0017936316, -0.0072129150, -0.0198840600, -0.0492912900, -0.1171508580", \
                        "0.0012366360, 0.0002300562, -0.0020956896, -0.0075008970, -0.0201058740, -0.0494225460, -0.1172156940", \
                        "0.0011096820, 0.0000778842, -0.0022940856, -0.0077614650, -0.0203908500, -0.0496504260, -0.1173520260", \
                        "0.0014193360, 0.0003505122, -0.0020935836, -0.0076792050, -0.0204616800, -0.0498268800, -0.1175175900");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1268660000, 0.1379760000, 0.1630490000, 0.2193470000, 0.3463320000, 0.6350270000, 1.2963200000", \
                        "0.1309010000, 0.1420640000, 0.1672370000, 0.2236690000, 0.3507730000, 0.6395940000, 1.3005600000", \
                        "0.1419870000, 0.1532070000, 0.1785120000, 0.2351650000, 0.3625540000, 0.6516880000, 1.3130100000", \
                        "0.1698040000, 0.1810030000, 0.2063280000, 0.2631080000, 0.3907920000, 0.6803270000, 1.3421700000", \
                        "0.2377450000, 0.2485210000, 0.2734980000, 0.3299400000, 0.4574510000, 0.7471360000, 1.4093800000", \
                        "0.3700580000, 0.3855900000, 0.4187760000, 0.4855180000, 0.6146670000, 0.9032300000, 1.5650600000", \
                        "0.5840740000, 0.6072570000, 0.6569560000, 0.7572310000, 0.9443410000, 1.2688400000, 1.9273700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0590741000, 0.0645795000, 0.0769686000, 0.1049010000, 0.1683980000, 0.3138370000, 0.6483680000", \
                        "0.0638617000, 0.0694307000, 0.0819331000, 0.1100080000, 0.1736560000, 0.3191330000, 0.6531020000", \
                        "0.0727587000, 0.0784288000, 0.0911035000, 0.1194170000, 0.1833270000, 0.3291810000, 0.6637210000", \
                        "0.0886503000, 0.0947438000, 0.1079870000, 0.1366970000, 0.2009630000, 0.3471220000, 0.6821280000", \
                        "0.1123600000, 0.1198340000, 0.1357720000, 0.1688410000, 0.2369970000, 0.3837970000, 0.7191620000", \
                        "0.1375830000, 0.1488990000, 0.1723010000, 0.2175370000, 0.3015770000, 0.4638830000, 0.8021590000", \
                        "0.1357790000, 0.1544270000, 0.1926630000, 0.2650350000, 0.3910030000, 0.6017510000, 0.9842460000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1315240000, 0.1457330000, 0.1783660000, 0.2534420000, 0.4262740000, 0.8239980000, 1.7385900000", \
                        "0.1315170000, 0.1457300000, 0.1783690000, 0.2534400000, 0.4262790000, 0.8239990000, 1.7385900000", \
                        "0.1315000000, 0.1457140000, 0.1783690000, 0.2534460000, 0.4262760000, 0.8240000000, 1.7385900000", \
                        "0.1306220000, 0.1452970000, 0.1782990000, 0.2534430000, 0.4262820000, 0.8240030000, 1.7385900000", \
                        "0.1432070000, 0.1555570000, 0.1847210000, 0.2549620000, 0.4262680000, 0.8240090000, 1.7386000000", \
                        "0.2030480000, 0.2165220000, 0.2451770000, 0.3035660000, 0.4482620000, 0.8242830000, 1.7386100000", \
                        "0.3103370000, 0.3299340000, 0.3708030000, 0.4507040000, 0.5985680000, 0.9075340000, 1.7440200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0442437000, 0.0512447000, 0.0674002000, 0.1046910000, 0.1905660000, 0.3880480000, 0.8422490000", \
                        "0.0442463000, 0.0512446000, 0.0674022000, 0.1046820000, 0.1905620000, 0.3880480000, 0.8422480000", \
                        "0.0443536000, 0.0513208000, 0.0674447000, 0.1046980000, 0.1905630000, 0.3880500000, 0.8422570000", \
                        "0.0476519000, 0.0541426000, 0.0694785000, 0.1055780000, 0.1906190000, 0.3880540000, 0.8422510000", \
                        "0.0617238000, 0.0682526000, 0.0832124000, 0.1173620000, 0.1967670000, 0.3888640000, 0.8422540000", \
                        "0.0982293000, 0.1055350000, 0.1215640000, 0.1563070000, 0.2330490000, 0.4101020000, 0.8461490000", \
                        "0.1751610000, 0.1848440000, 0.2055660000, 0.2475670000, 0.3305390000, 0.5044490000, 0.9040650000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0156115440, 0.0166893282, 0.0191514564, 0.0247640670, 0.0376160220, 0.0671470200, 0.1350739260", \
                        "0.0154940760, 0.0165865482, 0.0190749564, 0.0247334670, 0.0376379820, 0.0671805000, 0.1349911260", \
                        "0.0152833860, 0.0163836882, 0.0188931564, 0.0245984670, 0.0375685020, 0.0671898600, 0.1350991260", \
                        "0.0150773400, 0.0161667882, 0.0186649164, 0.0243792270, 0.0374018220, 0.0671086800, 0.1351387260", \
                        "0.0150467940, 0.0161108442, 0.0185653764, 0.0242134470, 0.0372004020, 0.0669457800, 0.1350667260", \
                        "0.0154004400, 0.0164351682, 0.0188279964, 0.0243705870, 0.0372038220, 0.0668282400, 0.1349479260", \
                        "0.0166363740, 0.0176276682, 0.0199319364, 0.0253121670, 0.0378905220, 0.0671898600, 0.1350325260");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0035499420, 0.0025113222, 0.0001047744, -0.0054365130, -0.0182790180, -0.0477993960, -0.1156818060", \
                        "0.0034729020, 0.0024411402, 0.0000541044, -0.0054744210, -0.0182543940, -0.0477219780, -0.1156430340", \
                        "0.0033376140, 0.0023135922, -0.0000586476, -0.0055610370, -0.0183103200, -0.0477631980, -0.1156311720", \
                        "0.0031367340, 0.0021165462, -0.0002451276, -0.0057191310, -0.0184228380, -0.0478277460, -0.1156653720", \
                        "0.0029503980, 0.0019219842, -0.0004495536, -0.0059263650, -0.0186030360, -0.0479523780, -0.1157374080", \
                        "0.0029264400, 0.0018822222, -0.0005192316, -0.0060442290, -0.0187666740, -0.0481156380, -0.1158529500", \
                        "0.0034496640, 0.0023696622, -0.0001000656, -0.0057361950, -0.0186100740, -0.0481099680, -0.1159231680");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0535691000, 0.0591895000, 0.0718381000, 0.1002310000, 0.1644510000, 0.3110420000, 0.6480830000", \
                        "0.0590650000, 0.0647489000, 0.0775193000, 0.1061060000, 0.1705620000, 0.3174230000, 0.6540490000", \
                        "0.0720975000, 0.0778025000, 0.0906550000, 0.1194390000, 0.1841930000, 0.3314080000, 0.6685370000", \
                        "0.1037380000, 0.1092470000, 0.1219270000, 0.1506870000, 0.2156370000, 0.3632140000, 0.7008540000", \
                        "0.1637930000, 0.1723060000, 0.1899470000, 0.2239200000, 0.2891260000, 0.4367520000, 0.7747520000", \
                        "0.2619520000, 0.2753680000, 0.3032410000, 0.3567340000, 0.4505290000, 0.6077870000, 0.9454680000", \
                        "0.4247930000, 0.4455630000, 0.4891160000, 0.5737060000, 0.7229550000, 0.9643770000, 1.3413700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0641594000, 0.0700472000, 0.0832532000, 0.1127840000, 0.1792810000, 0.3306220000, 0.6777040000", \
                        "0.0683782000, 0.0743000000, 0.0875751000, 0.1172100000, 0.1838290000, 0.3352370000, 0.6819820000", \
                        "0.0772066000, 0.0831728000, 0.0965369000, 0.1263270000, 0.1931520000, 0.3448770000, 0.6921350000", \
                        "0.0968173000, 0.1031050000, 0.1165550000, 0.1465470000, 0.2136810000, 0.3657150000, 0.7133270000", \
                        "0.1297580000, 0.1378600000, 0.1550690000, 0.1901440000, 0.2605350000, 0.4132920000, 0.7614600000", \
                        "0.1686450000, 0.1810120000, 0.2069710000, 0.2578930000, 0.3511320000, 0.5213340000, 0.8717200000", \
                        "0.1908590000, 0.2101630000, 0.2507000000, 0.3301570000, 0.4731790000, 0.7131730000, 1.1193200000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0651011000, 0.0729402000, 0.0908720000, 0.1316070000, 0.2241320000, 0.4360780000, 0.9233550000", \
                        "0.0650645000, 0.0729198000, 0.0908717000, 0.1316170000, 0.2241400000, 0.4360840000, 0.9233560000", \
                        "0.0647055000, 0.0726905000, 0.0907861000, 0.1316200000, 0.2241640000, 0.4360990000, 0.9233550000", \
                        "0.0711978000, 0.0778279000, 0.0936440000, 0.1319080000, 0.2241980000, 0.4361330000, 0.9233890000", \
                        "0.1048300000, 0.1104150000, 0.1221850000, 0.1519770000, 0.2307350000, 0.4361860000, 0.9234150000", \
                        "0.1714020000, 0.1792250000, 0.1958610000, 0.2290740000, 0.2932200000, 0.4611450000, 0.9234870000", \
                        "0.2824500000, 0.2950110000, 0.3213140000, 0.3724640000, 0.4637040000, 0.6216900000, 0.9934140000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0567942000, 0.0640700000, 0.0808304000, 0.1194860000, 0.2085510000, 0.4135600000, 0.8851850000", \
                        "0.0567839000, 0.0640571000, 0.0808342000, 0.1194910000, 0.2085520000, 0.4135580000, 0.8851880000", \
                        "0.0566968000, 0.0640151000, 0.0808288000, 0.1194900000, 0.2085460000, 0.4135560000, 0.8851820000", \
                        "0.0607768000, 0.0674892000, 0.0832106000, 0.1203540000, 0.2085730000, 0.4135610000, 0.8851960000", \
                        "0.0811454000, 0.0879569000, 0.1031460000, 0.1362610000, 0.2158800000, 0.4139650000, 0.8852010000", \
                        "0.1258260000, 0.1343730000, 0.1526890000, 0.1902660000, 0.2673500000, 0.4406440000, 0.8877230000", \
                        "0.2086980000, 0.2210520000, 0.2469140000, 0.2977570000, 0.3926600000, 0.5725580000, 0.9616790000");
                }
            }
            internal_power () {
                related_pin : "C1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0126417780, 0.0137661822, 0.0162925164, 0.0219634470, 0.0348461820, 0.0643752000, 0.1322911260", \
                        "0.0124484580, 0.0135894942, 0.0161528364, 0.0218963070, 0.0348602220, 0.0644275800, 0.1322389260", \
                        "0.0121927140, 0.0133256322, 0.0158992164, 0.0216965070, 0.0347531220, 0.0644245200, 0.1323469260", \
                        "0.0119850120, 0.0130887882, 0.0156221964, 0.0213998670, 0.0345144420, 0.0642996000, 0.1323667260", \
                        "0.0119786940, 0.0130447782, 0.0155042964, 0.0211779270, 0.0342221220, 0.0640531800, 0.1322443260", \
                        "0.0123681780, 0.0133952922, 0.0157782564, 0.0213140070, 0.0341587620, 0.0638334000, 0.1320337260", \
                        "0.0136656900, 0.0146355282, 0.0169066764, 0.0222548670, 0.0348148620, 0.0641194200, 0.1320103260");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0034846200, 0.0024575562, 0.0000658224, -0.0054643950, -0.0182983140, -0.0478129500, -0.1156905540", \
                        "0.0033912000, 0.0023675922, -0.0000041796, -0.0055153890, -0.0182799720, -0.0477383940, -0.1156577940", \
                        "0.0032270400, 0.0022099302, -0.0001471896, -0.0056258190, -0.0183505680, -0.0477835920, -0.1156405500", \
                        "0.0030150540, 0.0019961982, -0.0003549096, -0.0058100670, -0.0184857480, -0.0478640160, -0.1156836960", \
                        "0.0028728540, 0.0018407862, -0.0005350896, -0.0060125850, -0.0186776460, -0.0480031380, -0.1157651280", \
                        "0.0030399660, 0.0019800342, -0.0004499316, -0.0060161850, -0.0187793640, -0.0481466520, -0.1158790500", \
                        "0.0040170780, 0.0029078982, 0.0003814704, -0.0053509950, -0.0183555540, -0.0479827800, -0.1158765120");
                }
            }
            timing () {
                related_pin : "C1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0429901000, 0.0487132000, 0.0614638000, 0.0898978000, 0.1541230000, 0.3008470000, 0.6384830000", \
                        "0.0481970000, 0.0539802000, 0.0668984000, 0.0956353000, 0.1602300000, 0.3073440000, 0.6446030000", \
                        "0.0611086000, 0.0668377000, 0.0797554000, 0.1087040000, 0.1737060000, 0.3212870000, 0.6591270000", \
                        "0.0915501000, 0.0980079000, 0.1109280000, 0.1396720000, 0.2048530000, 0.3529100000, 0.6913720000", \
                        "0.1434500000, 0.1535330000, 0.1737880000, 0.2111970000, 0.2780100000, 0.4261040000, 0.7650510000", \
                        "0.2282330000, 0.2441980000, 0.2763870000, 0.3357340000, 0.4356310000, 0.5967640000, 0.9353940000", \
                        "0.3711110000, 0.3955140000, 0.4454020000, 0.5390650000, 0.6983360000, 0.9484200000, 1.3309000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0533072000, 0.0592325000, 0.0725021000, 0.1020980000, 0.1686230000, 0.3199340000, 0.6669800000", \
                        "0.0571757000, 0.0631382000, 0.0764891000, 0.1062260000, 0.1729290000, 0.3244090000, 0.6711310000", \
                        "0.0665584000, 0.0725315000, 0.0859445000, 0.1158300000, 0.1827580000, 0.3345230000, 0.6816860000", \
                        "0.0896138000, 0.0957786000, 0.1086820000, 0.1382890000, 0.2053780000, 0.3574080000, 0.7049620000", \
                        "0.1230620000, 0.1321600000, 0.1512340000, 0.1887450000, 0.2584130000, 0.4103110000, 0.7580270000", \
                        "0.1577510000, 0.1714690000, 0.2002930000, 0.2568390000, 0.3593890000, 0.5343780000, 0.8810230000", \
                        "0.1732110000, 0.1938550000, 0.2373640000, 0.3231660000, 0.4790410000, 0.7418000000, 1.1668400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0536525000, 0.0616674000, 0.0799471000, 0.1211840000, 0.2141150000, 0.4261080000, 0.9132050000", \
                        "0.0536316000, 0.0616565000, 0.0799497000, 0.1211970000, 0.2141280000, 0.4261190000, 0.9132140000", \
                        "0.0535928000, 0.0614839000, 0.0799129000, 0.1212160000, 0.2141560000, 0.4261340000, 0.9132200000", \
                        "0.0642150000, 0.0702399000, 0.0851310000, 0.1223350000, 0.2142050000, 0.4261620000, 0.9132290000", \
                        "0.1016430000, 0.1070720000, 0.1189310000, 0.1461410000, 0.2224570000, 0.4262350000, 0.9132740000", \
                        "0.1683950000, 0.1761380000, 0.1926650000, 0.2258270000, 0.2891600000, 0.4534400000, 0.9133360000", \
                        "0.2786680000, 0.2909300000, 0.3171610000, 0.3686210000, 0.4603450000, 0.6182460000, 0.9856440000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0564348000, 0.0637784000, 0.0806591000, 0.1194330000, 0.2085440000, 0.4135550000, 0.8851910000", \
                        "0.0563317000, 0.0637030000, 0.0806135000, 0.1194250000, 0.2085400000, 0.4135610000, 0.8851770000", \
                        "0.0550751000, 0.0625075000, 0.0800965000, 0.1193270000, 0.2085420000, 0.4135580000, 0.8851890000", \
                        "0.0627831000, 0.0690187000, 0.0838577000, 0.1198550000, 0.2083230000, 0.4135660000, 0.8851930000", \
                        "0.0893027000, 0.0967740000, 0.1127810000, 0.1451920000, 0.2196290000, 0.4135040000, 0.8851860000", \
                        "0.1393910000, 0.1497430000, 0.1711560000, 0.2130740000, 0.2925740000, 0.4553280000, 0.8877850000", \
                        "0.2259200000, 0.2416810000, 0.2740040000, 0.3352730000, 0.4436350000, 0.6329820000, 1.0013900000");
                }
            }
        }
    }
}
