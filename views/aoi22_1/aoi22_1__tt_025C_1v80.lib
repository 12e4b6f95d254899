/* aoi22_1 at tt_025C_1v80: written by tcl/char.tcl from ngspice runs on aoi22_1.rc.spice (aoi22_1); do not edit. */
library ("dulab_aoi22_1__tt_025C_1v80") {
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
    cell ("aoi22_1") {
        leakage_power () {
            value : 3.429297e-05;
            when : "!A1&!A2&!B1&!B2";
        }
        leakage_power () {
            value : 2.213606e-04;
            when : "!A1&!A2&!B1&B2";
        }
        leakage_power () {
            value : 1.738486e-04;
            when : "!A1&!A2&B1&!B2";
        }
        leakage_power () {
            value : 5.413719e-03;
            when : "!A1&!A2&B1&B2";
        }
        leakage_power () {
            value : 2.215874e-04;
            when : "!A1&A2&!B1&!B2";
        }
        leakage_power () {
            value : 4.086560e-04;
            when : "!A1&A2&!B1&B2";
        }
        leakage_power () {
            value : 3.611417e-04;
            when : "!A1&A2&B1&!B2";
        }
        leakage_power () {
            value : 5.413719e-03;
            when : "!A1&A2&B1&B2";
        }
        leakage_power () {
            value : 1.737931e-04;
            when : "A1&!A2&!B1&!B2";
        }
        leakage_power () {
            value : 3.608613e-04;
            when : "A1&!A2&!B1&B2";
        }
        leakage_power () {
            value : 3.133471e-04;
            when : "A1&!A2&B1&!B2";
        }
        leakage_power () {
            value : 5.413719e-03;
            when : "A1&!A2&B1&B2";
        }
        leakage_power () {
            value : 2.509918e-04;
            when : "A1&A2&!B1&!B2";
        }
        leakage_power () {
            value : 2.994076e-03;
            when : "A1&A2&!B1&B2";
        }
        leakage_power () {
            value : 2.994076e-03;
            when : "A1&A2&B1&!B2";
        }
        leakage_power () {
            value : 5.400877e-03;
            when : "A1&A2&B1&B2";
        }
        area : 7.5072000000;
        cell_footprint : "dulab__aoi22";
        cell_leakage_power : 1.884379e-03;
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
            capacitance : 0.0025721944;
            rise_capacitance : 0.0025738889;
            fall_capacitance : 0.0025705000;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0030213900, -0.0030047040, -0.0029971980, -0.0029898180, -0.0029787480, -0.0029611620, -0.0029367180");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0039900780, 0.0040065840, 0.0040115160, 0.0040135320, 0.0040141080, 0.0040135500, 0.0040123620");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0024688111;
            rise_capacitance : 0.0024809778;
            fall_capacitance : 0.0024566444;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0034796160, -0.0034670160, -0.0034629120, -0.0034611480, -0.0034605720, -0.0034601580, -0.0034600140");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0034422120, 0.0034473780, 0.0034521480, 0.0034547220, 0.0034563060, 0.0034569360, 0.0034573500");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0026265167;
            rise_capacitance : 0.0026269889;
            fall_capacitance : 0.0026260444;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0029392740, -0.0029349000, -0.0029308500, -0.0029246940, -0.0029135340, -0.0028949220, -0.0028685880");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0041049900, 0.0041105520, 0.0041116320, 0.0041119200, 0.0041116500, 0.0041107320, 0.0041092560");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B2") {
            direction : "input";
            capacitance : 0.0025913139;
            rise_capacitance : 0.0026023778;
            fall_capacitance : 0.0025802500;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0036318960, -0.0036265140, -0.0036252360, -0.0036248400, -0.0036246780, -0.0036247500, -0.0036246600");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0036155520, 0.0036185760, 0.0036201960, 0.0036215100, 0.0036223920, 0.0036226980, 0.0036228960");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 & A2) | (B1 & B2))";
            max_capacitance : 0.0577951636;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0174006000, 0.0185554386, 0.0212561946, 0.0275777172, 0.0424508040, 0.0776158740, 0.1608219180", \
                        "0.0172522800, 0.0184191786, 0.0211458546, 0.0275168772, 0.0424452240, 0.0776216340, 0.1608129180", \
                        "0.0170359740, 0.0181950786, 0.0209280546, 0.0273330972, 0.0423264240, 0.0775593540, 0.1608093180", \
                        "0.0168466320, 0.0179866386, 0.0206954946, 0.0271075572, 0.0421124040, 0.0774230940, 0.1607283180", \
                        "0.0167507460, 0.0178800786, 0.0205595946, 0.0268946172, 0.0418735440, 0.0772054740, 0.1606113180", \
                        "0.0167582520, 0.0178741386, 0.0205365546, 0.0268253172, 0.0417327840, 0.0769847940, 0.1604025180", \
                        "0.0170976060, 0.0181855386, 0.0208034946, 0.0270108972, 0.0418166640, 0.0769646340, 0.1602369180");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0033172740, 0.0022152726, -0.0004062834, -0.0066250368, -0.0214127100, -0.0564599700, -0.1395847800", \
                        "0.0032558940, 0.0021647466, -0.0004553694, -0.0066516588, -0.0213955380, -0.0564110460, -0.1395213840", \
                        "0.0031304520, 0.0020412126, -0.0005606154, -0.0067438368, -0.0214690860, -0.0564728400, -0.1395766260", \
                        "0.0029459880, 0.0018590886, -0.0007237494, -0.0068824368, -0.0215686980, -0.0565406280, -0.1396254060", \
                        "0.0027893880, 0.0017000766, -0.0008864154, -0.0070348968, -0.0216930240, -0.0566238060, -0.1396757520", \
                        "0.0029106540, 0.0017999946, -0.0008277714, -0.0070401888, -0.0217539360, -0.0566929800, -0.1397226420", \
                        "0.0038004480, 0.0026517546, -0.0000546894, -0.0064169928, -0.0213515820, -0.0565032600, -0.1396527660");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.1199320000, 0.1321540000, 0.1605100000, 0.2262280000, 0.3796870000, 0.7410160000, 1.5961500000", \
                        "0.1245440000, 0.1369130000, 0.1655190000, 0.2317220000, 0.3858580000, 0.7480750000, 1.6040800000", \
                        "0.1363310000, 0.1486540000, 0.1773320000, 0.2438770000, 0.3986380000, 0.7614730000, 1.6179500000", \
                        "0.1639350000, 0.1760920000, 0.2045510000, 0.2709900000, 0.4261410000, 0.7898360000, 1.6471300000", \
                        "0.2237910000, 0.2368260000, 0.2655250000, 0.3315140000, 0.4862650000, 0.8502610000, 1.7084100000", \
                        "0.3312380000, 0.3482740000, 0.3855560000, 0.4635430000, 0.6237180000, 0.9874070000, 1.8459000000", \
                        "0.5105720000, 0.5363900000, 0.5920450000, 0.7021300000, 0.9093030000, 1.3034700000, 2.1630600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0456984000, 0.0502822000, 0.0607045000, 0.0842211000, 0.1376460000, 0.2614400000, 0.5526890000", \
                        "0.0500395000, 0.0546725000, 0.0650917000, 0.0887287000, 0.1423070000, 0.2664160000, 0.5580880000", \
                        "0.0602909000, 0.0649219000, 0.0753737000, 0.0990353000, 0.1526730000, 0.2768180000, 0.5685080000", \
                        "0.0843841000, 0.0893812000, 0.1001490000, 0.1232830000, 0.1769240000, 0.3011080000, 0.5928250000", \
                        "0.1183220000, 0.1257470000, 0.1417760000, 0.1739800000, 0.2339230000, 0.3576930000, 0.6492610000", \
                        "0.1546970000, 0.1659590000, 0.1903230000, 0.2394550000, 0.3305050000, 0.4874320000, 0.7803960000", \
                        "0.1731410000, 0.1903200000, 0.2276070000, 0.3031990000, 0.4437230000, 0.6843610000, 1.0754200000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0977738000, 0.1136800000, 0.1513410000, 0.2404690000, 0.4514230000, 0.9509190000, 2.1345100000", \
                        "0.0977861000, 0.1136930000, 0.1514640000, 0.2406560000, 0.4516040000, 0.9519500000, 2.1370400000", \
                        "0.0978160000, 0.1137440000, 0.1514730000, 0.2406640000, 0.4518510000, 0.9513180000, 2.1370300000", \
                        "0.0980964000, 0.1139450000, 0.1515300000, 0.2404900000, 0.4518360000, 0.9516090000, 2.1369300000", \
                        "0.1089190000, 0.1232500000, 0.1578820000, 0.2426390000, 0.4518120000, 0.9516520000, 2.1360500000", \
                        "0.1508850000, 0.1656400000, 0.1993670000, 0.2747820000, 0.4651460000, 0.9519790000, 2.1369400000", \
                        "0.2465580000, 0.2610970000, 0.2970760000, 0.3811670000, 0.5621510000, 0.9963030000, 2.1380400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0497945000, 0.0548409000, 0.0669102000, 0.0957685000, 0.1647040000, 0.3294260000, 0.7212250000", \
                        "0.0490594000, 0.0542838000, 0.0665835000, 0.0956303000, 0.1647200000, 0.3296110000, 0.7216740000", \
                        "0.0488879000, 0.0537418000, 0.0656751000, 0.0951655000, 0.1646470000, 0.3295970000, 0.7217560000", \
                        "0.0604393000, 0.0641757000, 0.0737589000, 0.0986999000, 0.1644300000, 0.3294510000, 0.7216920000", \
                        "0.0900440000, 0.0951071000, 0.1063790000, 0.1302850000, 0.1835170000, 0.3318870000, 0.7215010000", \
                        "0.1439290000, 0.1513670000, 0.1673940000, 0.2001520000, 0.2633510000, 0.3881610000, 0.7310230000", \
                        "0.2370720000, 0.2488770000, 0.2736110000, 0.3234030000, 0.4144830000, 0.5748910000, 0.8718520000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0200118600, 0.0211391586, 0.0237967146, 0.0300802572, 0.0449270640, 0.0800845740, 0.1632393180", \
                        "0.0199339200, 0.0210694986, 0.0237398346, 0.0300399372, 0.0449103240, 0.0800593740, 0.1632447180", \
                        "0.0198295200, 0.0209602386, 0.0236372346, 0.0299540772, 0.0448494840, 0.0800199540, 0.1632195180", \
                        "0.0197389800, 0.0208614186, 0.0235331946, 0.0298725372, 0.0447625440, 0.0799717140, 0.1631907180", \
                        "0.0197031600, 0.0208273986, 0.0234862146, 0.0297818172, 0.0446757840, 0.0798860340, 0.1631637180", \
                        "0.0197420400, 0.0208594386, 0.0235135746, 0.0297918972, 0.0446648040, 0.0798399540, 0.1630917180", \
                        "0.0200640600, 0.0211566186, 0.0237725946, 0.0299956572, 0.0447922440, 0.0799216740, 0.1631061180");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0032805180, 0.0021752226, -0.0004515714, -0.0066753648, -0.0214579440, -0.0565060140, -0.1396364400", \
                        "0.0032135580, 0.0021213666, -0.0005040054, -0.0067065948, -0.0214558560, -0.0564729480, -0.1395845640", \
                        "0.0031227480, 0.0020294226, -0.0005829174, -0.0067786308, -0.0215184600, -0.0565296300, -0.1396384020", \
                        "0.0029819340, 0.0018903366, -0.0007045074, -0.0068827788, -0.0215916660, -0.0565835220, -0.1396804860", \
                        "0.0028301040, 0.0017393886, -0.0008509734, -0.0070101468, -0.0216913320, -0.0566488260, -0.1397205720", \
                        "0.0028195200, 0.0017183466, -0.0008919774, -0.0070807248, -0.0217780560, -0.0567203760, -0.1397650680", \
                        "0.0033179220, 0.0021915306, -0.0004708314, -0.0067533768, -0.0215824500, -0.0566412840, -0.1397422080");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.1422310000, 0.1543730000, 0.1827950000, 0.2492780000, 0.4050090000, 0.7718550000, 1.6398000000", \
                        "0.1474580000, 0.1597190000, 0.1882770000, 0.2549320000, 0.4109990000, 0.7785930000, 1.6477800000", \
                        "0.1602230000, 0.1724730000, 0.2011060000, 0.2679500000, 0.4243050000, 0.7921550000, 1.6615000000", \
                        "0.1885290000, 0.2007320000, 0.2293310000, 0.2962200000, 0.4528290000, 0.8211030000, 1.6909000000", \
                        "0.2497340000, 0.2621040000, 0.2906500000, 0.3573780000, 0.5138950000, 0.8823960000, 1.7525700000", \
                        "0.3655150000, 0.3812230000, 0.4162460000, 0.4917060000, 0.6514540000, 1.0200100000, 1.8904200000", \
                        "0.5630720000, 0.5859840000, 0.6362410000, 0.7394660000, 0.9408520000, 1.3348000000, 2.2065700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0504020000, 0.0549730000, 0.0654027000, 0.0889084000, 0.1423480000, 0.2661500000, 0.5573870000", \
                        "0.0547637000, 0.0593582000, 0.0697916000, 0.0933676000, 0.1469330000, 0.2710370000, 0.5627070000", \
                        "0.0637824000, 0.0683962000, 0.0788614000, 0.1024940000, 0.1561060000, 0.2802450000, 0.5719340000", \
                        "0.0834952000, 0.0884037000, 0.0992961000, 0.1229940000, 0.1768570000, 0.3011390000, 0.5929080000", \
                        "0.1156730000, 0.1221250000, 0.1361480000, 0.1651570000, 0.2238070000, 0.3490090000, 0.6411540000", \
                        "0.1543600000, 0.1641480000, 0.1853230000, 0.2279970000, 0.3077900000, 0.4545050000, 0.7515200000", \
                        "0.1791610000, 0.1945850000, 0.2280560000, 0.2952440000, 0.4191650000, 0.6304910000, 0.9910400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.1177460000, 0.1340480000, 0.1725290000, 0.2633840000, 0.4779450000, 0.9856990000, 2.1883700000", \
                        "0.1177510000, 0.1341080000, 0.1726040000, 0.2635980000, 0.4782180000, 0.9864920000, 2.1909000000", \
                        "0.1177590000, 0.1341300000, 0.1726150000, 0.2635920000, 0.4781540000, 0.9866050000, 2.1909000000", \
                        "0.1178600000, 0.1341820000, 0.1726450000, 0.2633550000, 0.4784810000, 0.9864830000, 2.1909100000", \
                        "0.1252310000, 0.1405690000, 0.1768500000, 0.2645000000, 0.4784380000, 0.9865020000, 2.1893300000", \
                        "0.1641730000, 0.1795290000, 0.2135320000, 0.2920180000, 0.4897370000, 0.9861980000, 2.1908000000", \
                        "0.2537150000, 0.2709950000, 0.3102150000, 0.3945890000, 0.5794400000, 1.0271900000, 2.1917300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0494199000, 0.0545145000, 0.0666856000, 0.0956469000, 0.1646700000, 0.3294220000, 0.7212010000", \
                        "0.0491151000, 0.0542727000, 0.0665095000, 0.0955511000, 0.1646890000, 0.3296100000, 0.7217990000", \
                        "0.0491100000, 0.0540949000, 0.0661417000, 0.0953472000, 0.1646600000, 0.3295870000, 0.7217250000", \
                        "0.0554365000, 0.0596625000, 0.0704319000, 0.0973555000, 0.1647220000, 0.3295880000, 0.7214940000", \
                        "0.0768014000, 0.0813665000, 0.0920737000, 0.1166660000, 0.1758240000, 0.3314940000, 0.7217880000", \
                        "0.1211580000, 0.1270720000, 0.1403590000, 0.1689650000, 0.2294610000, 0.3660280000, 0.7281620000", \
                        "0.2035150000, 0.2123830000, 0.2315300000, 0.2709890000, 0.3476460000, 0.4965540000, 0.8161830000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0142317540, 0.0153939546, 0.0181058346, 0.0244327572, 0.0392945040, 0.0744332940, 0.1576071180", \
                        "0.0140116680, 0.0151785306, 0.0179188146, 0.0242991972, 0.0392194440, 0.0743645340, 0.1575189180", \
                        "0.0137265480, 0.0148905666, 0.0176383746, 0.0240630372, 0.0390639240, 0.0742774140, 0.1574739180", \
                        "0.0134995860, 0.0146404206, 0.0173541546, 0.0237807972, 0.0388002240, 0.0741163140, 0.1573857180", \
                        "0.0134664480, 0.0145830366, 0.0172418346, 0.0235532772, 0.0385169040, 0.0738475740, 0.1572183180", \
                        "0.0137848860, 0.0148793526, 0.0174824946, 0.0236751372, 0.0384677640, 0.0736339140, 0.1570113180", \
                        "0.0148856220, 0.0159380406, 0.0184561146, 0.0245090772, 0.0390585240, 0.0738938340, 0.1569573180");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("-0.0008032755, -0.0018740718, -0.0044599486, -0.0106604399, -0.0254308972, -0.0604898334, -0.1436169510", \
                        "-0.0009051399, -0.0019510425, -0.0044929195, -0.0106463304, -0.0253842120, -0.0604412262, -0.1436212224", \
                        "-0.0010866366, -0.0021148830, -0.0046134194, -0.0107003473, -0.0253774638, -0.0603947790, -0.1435551444", \
                        "-0.0013147578, -0.0023480964, -0.0048348936, -0.0108647906, -0.0254596077, -0.0604100376, -0.1435314672", \
                        "-0.0014519880, -0.0025213734, -0.0050573160, -0.0111084660, -0.0256485323, -0.0605114361, -0.1435679478", \
                        "-0.0012194514, -0.0023456790, -0.0049892382, -0.0111888324, -0.0258257214, -0.0606680126, -0.1436558382", \
                        "-0.0000845964, -0.0012895362, -0.0040921092, -0.0105590646, -0.0255357799, -0.0606295102, -0.1436914440");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0899906000, 0.1022180000, 0.1305620000, 0.1961570000, 0.3493300000, 0.7103460000, 1.5654000000", \
                        "0.0933935000, 0.1057790000, 0.1344400000, 0.2006410000, 0.3546100000, 0.7165190000, 1.5724600000", \
                        "0.1034730000, 0.1158010000, 0.1445310000, 0.2111520000, 0.3658860000, 0.7285750000, 1.5850200000", \
                        "0.1309550000, 0.1429830000, 0.1713160000, 0.2376670000, 0.3928030000, 0.7563630000, 1.6135800000", \
                        "0.1967190000, 0.2102890000, 0.2389830000, 0.3037500000, 0.4579320000, 0.8216460000, 1.6796500000", \
                        "0.3060700000, 0.3266210000, 0.3701030000, 0.4554630000, 0.6143720000, 0.9759380000, 1.8334800000", \
                        "0.4847330000, 0.5153660000, 0.5808130000, 0.7101670000, 0.9436820000, 1.3402400000, 2.1933500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0277005000, 0.0318381000, 0.0414277000, 0.0637187000, 0.1159930000, 0.2395080000, 0.5323950000", \
                        "0.0320818000, 0.0363142000, 0.0460445000, 0.0685423000, 0.1210870000, 0.2449800000, 0.5382590000", \
                        "0.0425015000, 0.0467603000, 0.0564512000, 0.0790791000, 0.1317880000, 0.2558030000, 0.5491460000", \
                        "0.0575405000, 0.0642576000, 0.0779462000, 0.1035030000, 0.1561830000, 0.2803170000, 0.5737400000", \
                        "0.0730689000, 0.0834876000, 0.1047490000, 0.1442190000, 0.2118690000, 0.3368830000, 0.6302220000", \
                        "0.0801138000, 0.0962221000, 0.1291920000, 0.1905700000, 0.2951210000, 0.4638330000, 0.7612060000", \
                        "0.0538308000, 0.0782653000, 0.1290150000, 0.2239580000, 0.3863900000, 0.6468300000, 1.0532200000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0960902000, 0.1121830000, 0.1500990000, 0.2394600000, 0.4505720000, 0.9502870000, 2.1342600000", \
                        "0.0959620000, 0.1122150000, 0.1501290000, 0.2396360000, 0.4508600000, 0.9509400000, 2.1362800000", \
                        "0.0954581000, 0.1118710000, 0.1500290000, 0.2396160000, 0.4508570000, 0.9511200000, 2.1365900000", \
                        "0.0951558000, 0.1108490000, 0.1487870000, 0.2393160000, 0.4509370000, 0.9509590000, 2.1366500000", \
                        "0.1184790000, 0.1310330000, 0.1625610000, 0.2425800000, 0.4508090000, 0.9513090000, 2.1365500000", \
                        "0.1747360000, 0.1920480000, 0.2276830000, 0.2989830000, 0.4727430000, 0.9509260000, 2.1365200000", \
                        "0.2688380000, 0.2940360000, 0.3462430000, 0.4452720000, 0.6251420000, 1.0200100000, 2.1364300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0334373000, 0.0387936000, 0.0514680000, 0.0813589000, 0.1518560000, 0.3186980000, 0.7141010000", \
                        "0.0332808000, 0.0386770000, 0.0514115000, 0.0813547000, 0.1520000000, 0.3187610000, 0.7143240000", \
                        "0.0363262000, 0.0407509000, 0.0520992000, 0.0811923000, 0.1518780000, 0.3187450000, 0.7144570000", \
                        "0.0519428000, 0.0560264000, 0.0648708000, 0.0881041000, 0.1525950000, 0.3187240000, 0.7143460000", \
                        "0.0825910000, 0.0877015000, 0.0991424000, 0.1236460000, 0.1759430000, 0.3223380000, 0.7145060000", \
                        "0.1377920000, 0.1451400000, 0.1612730000, 0.1944480000, 0.2582730000, 0.3830050000, 0.7248170000", \
                        "0.2342820000, 0.2453300000, 0.2695660000, 0.3189080000, 0.4102050000, 0.5712840000, 0.8699340000");
                }
            }
            internal_power () {
                related_pin : "B2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0170888040, 0.0182195586, 0.0208835946, 0.0271691172, 0.0420114240, 0.0771430140, 0.1602819180", \
                        "0.0169532460, 0.0180832986, 0.0207606546, 0.0270620172, 0.0419178240, 0.0770371740, 0.1601577180", \
                        "0.0167794560, 0.0179117586, 0.0205999146, 0.0269282772, 0.0418253040, 0.0769736340, 0.1601523180", \
                        "0.0166279500, 0.0177528186, 0.0204314346, 0.0267846372, 0.0416849040, 0.0768886740, 0.1600821180", \
                        "0.0166176360, 0.0177294186, 0.0203794146, 0.0266597172, 0.0415459440, 0.0767621340, 0.1600209180", \
                        "0.0169288200, 0.0180249786, 0.0206294346, 0.0268217172, 0.0415925640, 0.0766969740, 0.1599111180", \
                        "0.0179992800, 0.0190633986, 0.0216007146, 0.0276772572, 0.0422256240, 0.0770495940, 0.1600245180");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("-0.0008269026, -0.0019114856, -0.0045137862, -0.0107283717, -0.0255055036, -0.0605698054, -0.1436924898", \
                        "-0.0009089851, -0.0019621739, -0.0045261556, -0.0107001207, -0.0254521285, -0.0605157682, -0.1436997618", \
                        "-0.0010707372, -0.0021046392, -0.0046216480, -0.0107352252, -0.0254342093, -0.0604645146, -0.1436317956", \
                        "-0.0013214790, -0.0023517126, -0.0048412728, -0.0108864961, -0.0255037075, -0.0604726740, -0.1436050962", \
                        "-0.0015423012, -0.0025985862, -0.0051152256, -0.0111515616, -0.0256939191, -0.0605703622, -0.1436387742", \
                        "-0.0015293394, -0.0026251524, -0.0052167456, -0.0113504274, -0.0259330086, -0.0607509261, -0.1437350742", \
                        "-0.0008362368, -0.0019969108, -0.0047149400, -0.0110497752, -0.0258725736, -0.0608411167, -0.1438317628");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.1136390000, 0.1258020000, 0.1542210000, 0.2205870000, 0.3760300000, 0.7423890000, 1.6097400000", \
                        "0.1177850000, 0.1300730000, 0.1586780000, 0.2253060000, 0.3811460000, 0.7482360000, 1.6166800000", \
                        "0.1288460000, 0.1411440000, 0.1698600000, 0.2367460000, 0.3930030000, 0.7604640000, 1.6292600000", \
                        "0.1568030000, 0.1690250000, 0.1976360000, 0.2644930000, 0.4210460000, 0.7889670000, 1.6581500000", \
                        "0.2253730000, 0.2374080000, 0.2651130000, 0.3313820000, 0.4874350000, 0.8554270000, 1.7250100000", \
                        "0.3507870000, 0.3689090000, 0.4081040000, 0.4875410000, 0.6445230000, 1.0110200000, 1.8800400000", \
                        "0.5533850000, 0.5806430000, 0.6397440000, 0.7599610000, 0.9836450000, 1.3759800000, 2.2412000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0335936000, 0.0377556000, 0.0473600000, 0.0696349000, 0.1218850000, 0.2454050000, 0.5383310000", \
                        "0.0380796000, 0.0423076000, 0.0520421000, 0.0744881000, 0.1269680000, 0.2508220000, 0.5440950000", \
                        "0.0470377000, 0.0513812000, 0.0612909000, 0.0839488000, 0.1366040000, 0.2605730000, 0.5538920000", \
                        "0.0617792000, 0.0674570000, 0.0795074000, 0.1042330000, 0.1573970000, 0.2816310000, 0.5750940000", \
                        "0.0799623000, 0.0886154000, 0.1064170000, 0.1401620000, 0.2026900000, 0.3291750000, 0.6231670000", \
                        "0.0920340000, 0.1059130000, 0.1343960000, 0.1873150000, 0.2778440000, 0.4322160000, 0.7330850000", \
                        "0.0721107000, 0.0946411000, 0.1408940000, 0.2262500000, 0.3698430000, 0.5979820000, 0.9697060000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.1176130000, 0.1339590000, 0.1724930000, 0.2633900000, 0.4779600000, 0.9857050000, 2.1883600000", \
                        "0.1175710000, 0.1340340000, 0.1725700000, 0.2634270000, 0.4784710000, 0.9866420000, 2.1908800000", \
                        "0.1173870000, 0.1339120000, 0.1725860000, 0.2635920000, 0.4784840000, 0.9864090000, 2.1905500000", \
                        "0.1157160000, 0.1322590000, 0.1719750000, 0.2632960000, 0.4784790000, 0.9864870000, 2.1909700000", \
                        "0.1317270000, 0.1457770000, 0.1795640000, 0.2644330000, 0.4783440000, 0.9860740000, 2.1906400000", \
                        "0.1899990000, 0.2066390000, 0.2420230000, 0.3127700000, 0.4956610000, 0.9865730000, 2.1907100000", \
                        "0.2903560000, 0.3146760000, 0.3644890000, 0.4615450000, 0.6412090000, 1.0475400000, 2.1902300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0340551000, 0.0393020000, 0.0517878000, 0.0814723000, 0.1518690000, 0.3187000000, 0.7140830000", \
                        "0.0340415000, 0.0392766000, 0.0517771000, 0.0814635000, 0.1520260000, 0.3188100000, 0.7145850000", \
                        "0.0352279000, 0.0401150000, 0.0520916000, 0.0815108000, 0.1520180000, 0.3188330000, 0.7145720000", \
                        "0.0445655000, 0.0488341000, 0.0589825000, 0.0852261000, 0.1525790000, 0.3187560000, 0.7145340000", \
                        "0.0680812000, 0.0726090000, 0.0832964000, 0.1078300000, 0.1661880000, 0.3214740000, 0.7142190000", \
                        "0.1152540000, 0.1210230000, 0.1341830000, 0.1626900000, 0.2227010000, 0.3586210000, 0.7220100000", \
                        "0.2036660000, 0.2113970000, 0.2293290000, 0.2676900000, 0.3434280000, 0.4913460000, 0.8121040000");
                }
            }
        }
    }
}
