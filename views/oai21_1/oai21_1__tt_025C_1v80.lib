/* oai21_1 at tt_025C_1v80: written by tcl/char.tcl from ngspice runs on oai21_1.rc.spice (oai21_1); do not edit. */
library ("dulab_oai21_1__tt_025C_1v80") {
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
    cell ("oai21_1") {
        leakage_power () {
            value : 3.221440e-05;
            when : "!A1&!A2&!B1";
        }
        leakage_power () {
            value : 3.088753e-04;
            when : "!A1&!A2&B1";
        }
        leakage_power () {
            value : 2.057109e-04;
            when : "!A1&A2&!B1";
        }
        leakage_power () {
            value : 5.413737e-03;
            when : "!A1&A2&B1";
        }
        leakage_power () {
            value : 2.057109e-04;
            when : "A1&!A2&!B1";
        }
        leakage_power () {
            value : 2.831548e-03;
            when : "A1&!A2&B1";
        }
        leakage_power () {
            value : 2.057109e-04;
            when : "A1&A2&!B1";
        }
        leakage_power () {
            value : 5.406709e-03;
            when : "A1&A2&B1";
        }
        area : 6.2560000000;
        cell_footprint : "dulab__oai21";
        cell_leakage_power : 1.826277e-03;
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
            capacitance : 0.0024562083;
            rise_capacitance : 0.0024687222;
            fall_capacitance : 0.0024436944;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0035640540, -0.0035466120, -0.0035420040, -0.0035399700, -0.0035392140, -0.0035387820, -0.0035385480");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0035041140, 0.0035243460, 0.0035307900, 0.0035339760, 0.0035357220, 0.0035362620, 0.0035364780");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0025348667;
            rise_capacitance : 0.0025469944;
            fall_capacitance : 0.0025227389;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0034977060, -0.0034926660, -0.0034909380, -0.0034903620, -0.0034903260, -0.0034905600, -0.0034906320");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0034746660, 0.0034843500, 0.0034864020, 0.0034876260, 0.0034883460, 0.0034884180, 0.0034884360");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0026151056;
            rise_capacitance : 0.0026162778;
            fall_capacitance : 0.0026139333;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0012903264, -0.0012673224, -0.0012549582, -0.0012402756, -0.0012164472, -0.0011774070, -0.0011227734");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0041471280, 0.0041654340, 0.0041712480, 0.0041736420, 0.0041742540, 0.0041732640, 0.0041719320");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 | A2) & B1)";
            max_capacitance : 0.0637796397;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0164218500, 0.0175130082, 0.0200499696, 0.0259565940, 0.0396953640, 0.0716994000, 0.1462882320", \
                        "0.0163139220, 0.0174132882, 0.0199648296, 0.0258973740, 0.0396577440, 0.0716682600, 0.1463152320", \
                        "0.0161904240, 0.0172930482, 0.0198555696, 0.0258089940, 0.0395952840, 0.0716403600, 0.1462270320", \
                        "0.0160873020, 0.0171857682, 0.0197445096, 0.0256990140, 0.0395128440, 0.0716027400, 0.1462792320", \
                        "0.0160311060, 0.0171242082, 0.0196717896, 0.0256036140, 0.0394097040, 0.0715204800, 0.1462414320", \
                        "0.0160702560, 0.0171555282, 0.0196878096, 0.0255929940, 0.0393594840, 0.0714384000, 0.1461676320", \
                        "0.0166129020, 0.0176656482, 0.0201361896, 0.0259443540, 0.0395871840, 0.0715348800, 0.1461640320");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0010297620, -0.0000454698, -0.0025621164, -0.0084343140, -0.0221391720, -0.0541132740, -0.1286909100", \
                        "0.0009375984, -0.0001338192, -0.0026387388, -0.0084961800, -0.0221768460, -0.0541084320, -0.1286997480", \
                        "0.0008130546, -0.0002499714, -0.0027407304, -0.0085795884, -0.0222468552, -0.0541804968, -0.1287201960", \
                        "0.0006514146, -0.0004022352, -0.0028755126, -0.0086844240, -0.0223178976, -0.0542262600, -0.1287551898", \
                        "0.0005004468, -0.0005558814, -0.0030275208, -0.0088210926, -0.0224196948, -0.0542891754, -0.1287905220", \
                        "0.0004769370, -0.0005922594, -0.0030863286, -0.0089085402, -0.0225184212, -0.0543666222, -0.1288364958", \
                        "0.0009164070, -0.0001812960, -0.0027316314, -0.0086467752, -0.0223755318, -0.0543190878, -0.1288271628");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.1063380000, 0.1174710000, 0.1429660000, 0.2013420000, 0.3355500000, 0.6464880000, 1.3704200000", \
                        "0.1115280000, 0.1227330000, 0.1483630000, 0.2069370000, 0.3413360000, 0.6525350000, 1.3763200000", \
                        "0.1236970000, 0.1349340000, 0.1606600000, 0.2194590000, 0.3541690000, 0.6657200000, 1.3899000000", \
                        "0.1505480000, 0.1617640000, 0.1874610000, 0.2462930000, 0.3812620000, 0.6932260000, 1.4180900000", \
                        "0.2092290000, 0.2215230000, 0.2483360000, 0.3071150000, 0.4421670000, 0.7544290000, 1.4797300000", \
                        "0.3154910000, 0.3319300000, 0.3670910000, 0.4389900000, 0.5822130000, 0.8950470000, 1.6208800000", \
                        "0.4970450000, 0.5216860000, 0.5738530000, 0.6766220000, 0.8666860000, 1.2175000000, 1.9459800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0428360000, 0.0472684000, 0.0572288000, 0.0795976000, 0.1304480000, 0.2476810000, 0.5202350000", \
                        "0.0474382000, 0.0518820000, 0.0618585000, 0.0842433000, 0.1350940000, 0.2522590000, 0.5241130000", \
                        "0.0568479000, 0.0613180000, 0.0713545000, 0.0938303000, 0.1448060000, 0.2622130000, 0.5347150000", \
                        "0.0744604000, 0.0795774000, 0.0906216000, 0.1138660000, 0.1650430000, 0.2826230000, 0.5554840000", \
                        "0.1000220000, 0.1072160000, 0.1222180000, 0.1518570000, 0.2095200000, 0.3285890000, 0.6018620000", \
                        "0.1251300000, 0.1364330000, 0.1599200000, 0.2050880000, 0.2855990000, 0.4279820000, 0.7076250000", \
                        "0.1247370000, 0.1431210000, 0.1812290000, 0.2540110000, 0.3811190000, 0.5889480000, 0.9329190000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0928772000, 0.1073590000, 0.1411590000, 0.2200160000, 0.4038590000, 0.8324780000, 1.8316200000", \
                        "0.0928741000, 0.1073620000, 0.1411550000, 0.2200180000, 0.4038670000, 0.8324800000, 1.8316200000", \
                        "0.0928777000, 0.1073590000, 0.1411520000, 0.2200230000, 0.4038740000, 0.8324810000, 1.8316100000", \
                        "0.0930664000, 0.1073650000, 0.1411360000, 0.2200220000, 0.4038760000, 0.8324820000, 1.8316200000", \
                        "0.1065220000, 0.1191580000, 0.1495810000, 0.2234780000, 0.4038650000, 0.8324850000, 1.8316300000", \
                        "0.1492110000, 0.1628740000, 0.1933810000, 0.2605940000, 0.4222610000, 0.8334710000, 1.8316100000", \
                        "0.2350560000, 0.2526500000, 0.2902360000, 0.3675340000, 0.5269710000, 0.8899890000, 1.8362700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0317055000, 0.0370597000, 0.0495583000, 0.0787679000, 0.1470650000, 0.3066200000, 0.6789030000", \
                        "0.0316868000, 0.0370382000, 0.0495571000, 0.0787697000, 0.1470620000, 0.3066300000, 0.6788920000", \
                        "0.0319633000, 0.0372000000, 0.0495935000, 0.0787734000, 0.1470690000, 0.3066280000, 0.6789120000", \
                        "0.0378951000, 0.0427987000, 0.0539367000, 0.0811069000, 0.1473990000, 0.3066380000, 0.6789080000", \
                        "0.0558007000, 0.0612347000, 0.0732226000, 0.0994137000, 0.1587060000, 0.3090650000, 0.6789060000", \
                        "0.0931974000, 0.1005460000, 0.1160380000, 0.1471840000, 0.2093170000, 0.3435480000, 0.6870130000", \
                        "0.1642280000, 0.1750520000, 0.1976230000, 0.2411160000, 0.3202340000, 0.4672910000, 0.7761230000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0144013500, 0.0155001942, 0.0180485496, 0.0239645340, 0.0377020440, 0.0697057200, 0.1442848320", \
                        "0.0142354620, 0.0153459882, 0.0179149896, 0.0238653540, 0.0376323840, 0.0696396600, 0.1441912320", \
                        "0.0140428620, 0.0151565742, 0.0177396696, 0.0237215340, 0.0375371640, 0.0695980800, 0.1441984320", \
                        "0.0139030740, 0.0150058062, 0.0175747896, 0.0235507140, 0.0373985640, 0.0695167200, 0.1441984320", \
                        "0.0139229460, 0.0150072462, 0.0175411296, 0.0234603540, 0.0372673440, 0.0693981000, 0.1441372320", \
                        "0.0142771320, 0.0153380142, 0.0178235496, 0.0236549340, 0.0373364640, 0.0693547200, 0.1440634320", \
                        "0.0154262160, 0.0164504682, 0.0188605296, 0.0245536740, 0.0380145240, 0.0697476600, 0.1442056320");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("-0.0003603852, -0.0014072976, -0.0038843838, -0.0097216992, -0.0233963406, -0.0553365702, -0.1298487546", \
                        "-0.0004497804, -0.0014715198, -0.0039107106, -0.0097069842, -0.0233545068, -0.0552872160, -0.1298860542", \
                        "-0.0006545174, -0.0016518726, -0.0040437774, -0.0097794018, -0.0233744760, -0.0552776076, -0.1298259504", \
                        "-0.0009365976, -0.0019343578, -0.0043034470, -0.0099740844, -0.0234856026, -0.0553248648, -0.1298305368", \
                        "-0.0011597112, -0.0021846240, -0.0045921978, -0.0102667331, -0.0237103470, -0.0554547690, -0.1298925522", \
                        "-0.0011715696, -0.0022346334, -0.0047098188, -0.0104772690, -0.0239732455, -0.0556676532, -0.1300165722", \
                        "-0.0005752512, -0.0017003286, -0.0042898333, -0.0102343262, -0.0239421546, -0.0557849403, -0.1301444748");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0935034000, 0.1047060000, 0.1302820000, 0.1887040000, 0.3228840000, 0.6337100000, 1.3574600000", \
                        "0.0972736000, 0.1085780000, 0.1343480000, 0.1930620000, 0.3274960000, 0.6385710000, 1.3621200000", \
                        "0.1080870000, 0.1194200000, 0.1453140000, 0.2043270000, 0.3392140000, 0.6507660000, 1.3747900000", \
                        "0.1361350000, 0.1473590000, 0.1731040000, 0.2320500000, 0.3672170000, 0.6792930000, 1.4039900000", \
                        "0.2021640000, 0.2146350000, 0.2409020000, 0.2991170000, 0.4337680000, 0.7458760000, 1.4710700000", \
                        "0.3146400000, 0.3332980000, 0.3726220000, 0.4496830000, 0.5913760000, 0.9019270000, 1.6265600000", \
                        "0.4988540000, 0.5266300000, 0.5855630000, 0.7019490000, 0.9125010000, 1.2679800000, 1.9888200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0345494000, 0.0386320000, 0.0478376000, 0.0687446000, 0.1168860000, 0.2287790000, 0.4897970000", \
                        "0.0392908000, 0.0434546000, 0.0527761000, 0.0738196000, 0.1220770000, 0.2339380000, 0.4942160000", \
                        "0.0486282000, 0.0529357000, 0.0624683000, 0.0837401000, 0.1322440000, 0.2444440000, 0.5053750000", \
                        "0.0637246000, 0.0692854000, 0.0808248000, 0.1040990000, 0.1530830000, 0.2655870000, 0.5269590000", \
                        "0.0821424000, 0.0906017000, 0.1076710000, 0.1396160000, 0.1978660000, 0.3129520000, 0.5749020000", \
                        "0.0938605000, 0.1075460000, 0.1349740000, 0.1852870000, 0.2706020000, 0.4136430000, 0.6840860000", \
                        "0.0705216000, 0.0932550000, 0.1384860000, 0.2204820000, 0.3567410000, 0.5712030000, 0.9137170000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0928835000, 0.1073660000, 0.1411570000, 0.2200200000, 0.4038720000, 0.8324780000, 1.8316100000", \
                        "0.0928858000, 0.1073660000, 0.1411550000, 0.2200210000, 0.4038720000, 0.8324780000, 1.8316100000", \
                        "0.0928788000, 0.1073660000, 0.1411580000, 0.2200210000, 0.4038730000, 0.8324790000, 1.8316200000", \
                        "0.0931602000, 0.1071600000, 0.1408120000, 0.2200250000, 0.4038750000, 0.8324810000, 1.8316100000", \
                        "0.1152880000, 0.1266700000, 0.1544590000, 0.2246180000, 0.4038480000, 0.8324860000, 1.8316200000", \
                        "0.1701240000, 0.1858680000, 0.2185870000, 0.2824310000, 0.4307860000, 0.8328220000, 1.8316300000", \
                        "0.2620930000, 0.2857280000, 0.3339230000, 0.4247990000, 0.5864190000, 0.9169770000, 1.8349300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0226388000, 0.0277827000, 0.0397964000, 0.0678558000, 0.1332590000, 0.2857330000, 0.6412600000", \
                        "0.0226320000, 0.0277889000, 0.0398020000, 0.0678531000, 0.1332640000, 0.2857240000, 0.6412610000", \
                        "0.0235610000, 0.0284440000, 0.0400512000, 0.0679078000, 0.1332750000, 0.2857210000, 0.6412830000", \
                        "0.0314023000, 0.0360028000, 0.0464877000, 0.0713582000, 0.1338750000, 0.2857320000, 0.6412880000", \
                        "0.0507466000, 0.0561071000, 0.0677273000, 0.0925585000, 0.1476440000, 0.2888960000, 0.6412820000", \
                        "0.0890508000, 0.0964552000, 0.1119960000, 0.1425730000, 0.2020550000, 0.3280350000, 0.6509310000", \
                        "0.1632650000, 0.1737140000, 0.1956670000, 0.2384020000, 0.3156930000, 0.4572450000, 0.7488550000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0116606340, 0.0128406762, 0.0154880496, 0.0214736940, 0.0352277640, 0.0672130800, 0.1417738320", \
                        "0.0114336000, 0.0126211842, 0.0153100296, 0.0213817140, 0.0352301040, 0.0672305400, 0.1416586320", \
                        "0.0111956220, 0.0123583122, 0.0150362496, 0.0211496940, 0.0350988840, 0.0672210000, 0.1417756320", \
                        "0.0110701980, 0.0121890582, 0.0148008096, 0.0208611540, 0.0348468840, 0.0670825800, 0.1417954320", \
                        "0.0111517560, 0.0122332842, 0.0147682296, 0.0207090540, 0.0345866040, 0.0668381400, 0.1416748320", \
                        "0.0116313480, 0.0126704142, 0.0151224696, 0.0209243340, 0.0345974040, 0.0666631800, 0.1414732320", \
                        "0.0130766580, 0.0140426082, 0.0163655496, 0.0219595140, 0.0353372040, 0.0670276800, 0.1415002320");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0011420460, 0.0000988002, -0.0023729184, -0.0081963720, -0.0218848500, -0.0538343820, -0.1283626620", \
                        "0.0010321740, -0.0000048078, -0.0024541164, -0.0082485720, -0.0218774700, -0.0537729480, -0.1283499180", \
                        "0.0008465436, -0.0001856610, -0.0026158482, -0.0083700720, -0.0219524760, -0.0538252560, -0.1283284620", \
                        "0.0006314778, -0.0004044834, -0.0028365498, -0.0085670928, -0.0220926060, -0.0539059320, -0.1283738400", \
                        "0.0005222700, -0.0005361336, -0.0030040110, -0.0087690420, -0.0222881076, -0.0540443700, -0.1284509880", \
                        "0.0007660548, -0.0003276882, -0.0028641186, -0.0087398028, -0.0223786602, -0.0541833966, -0.1285587900", \
                        "0.0019199880, 0.0007609302, -0.0019001124, -0.0079815960, -0.0219034260, -0.0539986320, -0.1285448220");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0349043000, 0.0408319000, 0.0540545000, 0.0837742000, 0.1518210000, 0.3096490000, 0.6777950000", \
                        "0.0399636000, 0.0459113000, 0.0593041000, 0.0893768000, 0.1578400000, 0.3159970000, 0.6837630000", \
                        "0.0530437000, 0.0588261000, 0.0721027000, 0.1023300000, 0.1712220000, 0.3298950000, 0.6982780000", \
                        "0.0813439000, 0.0888398000, 0.1035710000, 0.1333840000, 0.2023420000, 0.3614880000, 0.7305460000", \
                        "0.1275590000, 0.1394000000, 0.1626040000, 0.2040850000, 0.2757250000, 0.4347520000, 0.8042800000", \
                        "0.2035260000, 0.2221770000, 0.2590560000, 0.3250900000, 0.4332350000, 0.6057660000, 0.9748160000", \
                        "0.3349820000, 0.3629840000, 0.4194460000, 0.5231600000, 0.6955840000, 0.9621020000, 1.3708600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0339122000, 0.0384508000, 0.0485553000, 0.0710428000, 0.1219140000, 0.2390620000, 0.5115180000", \
                        "0.0381470000, 0.0427213000, 0.0529068000, 0.0755237000, 0.1265580000, 0.2438270000, 0.5159140000", \
                        "0.0485888000, 0.0529802000, 0.0631094000, 0.0858415000, 0.1370660000, 0.2545920000, 0.5270670000", \
                        "0.0686094000, 0.0745272000, 0.0867180000, 0.1101200000, 0.1613220000, 0.2790400000, 0.5518740000", \
                        "0.0922909000, 0.1012700000, 0.1197910000, 0.1551580000, 0.2176370000, 0.3356480000, 0.6085480000", \
                        "0.1122880000, 0.1260270000, 0.1544740000, 0.2089500000, 0.3047480000, 0.4627250000, 0.7398580000", \
                        "0.1061570000, 0.1269780000, 0.1704210000, 0.2542520000, 0.4023750000, 0.6456000000, 1.0288600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0413506000, 0.0496470000, 0.0687309000, 0.1119600000, 0.2102260000, 0.4375090000, 0.9670660000", \
                        "0.0412928000, 0.0496260000, 0.0687344000, 0.1119730000, 0.2102360000, 0.4375080000, 0.9670590000", \
                        "0.0423383000, 0.0499463000, 0.0686791000, 0.1120010000, 0.2102630000, 0.4375240000, 0.9670780000", \
                        "0.0560251000, 0.0614672000, 0.0759765000, 0.1138020000, 0.2103160000, 0.4375560000, 0.9670910000", \
                        "0.0927804000, 0.0986738000, 0.1116470000, 0.1395210000, 0.2190460000, 0.4376080000, 0.9671230000", \
                        "0.1548030000, 0.1635260000, 0.1820840000, 0.2185210000, 0.2863720000, 0.4631230000, 0.9671910000", \
                        "0.2557300000, 0.2695220000, 0.2991830000, 0.3566790000, 0.4564950000, 0.6251640000, 1.0308900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0316704000, 0.0370439000, 0.0495411000, 0.0787704000, 0.1470710000, 0.3066290000, 0.6789140000", \
                        "0.0313620000, 0.0368547000, 0.0494929000, 0.0787646000, 0.1470710000, 0.3066210000, 0.6788980000", \
                        "0.0320107000, 0.0370403000, 0.0491123000, 0.0785755000, 0.1470760000, 0.3066270000, 0.6789150000", \
                        "0.0438738000, 0.0489139000, 0.0590192000, 0.0834326000, 0.1472490000, 0.3066220000, 0.6789080000", \
                        "0.0677244000, 0.0744416000, 0.0883111000, 0.1154150000, 0.1688150000, 0.3100570000, 0.6789250000", \
                        "0.1106090000, 0.1208120000, 0.1412690000, 0.1792400000, 0.2467540000, 0.3706710000, 0.6908780000", \
                        "0.1846640000, 0.2006730000, 0.2326130000, 0.2908790000, 0.3892220000, 0.5522230000, 0.8408030000");
                }
            }
        }
    }
}
