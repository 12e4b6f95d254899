/* nand3_1 at ss_n40C_1v60: written by tcl/char.tcl from ngspice runs on nand3_1.rc.spice (nand3_1); do not edit. */
library ("dulab_nand3_1__ss_n40C_1v60") {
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
    cell ("nand3_1") {
        leakage_power () {
            value : 5.226400e-09;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 7.595968e-09;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 7.738880e-09;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 9.035760e-08;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 1.181720e-08;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 6.637195e-08;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 6.779827e-08;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 1.184877e-03;
            when : "A&B&C";
        }
        area : 6.2560000000;
        cell_footprint : "dulab__nand3";
        cell_leakage_power : 1.481417e-04;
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
            capacitance : 0.0024579063;
            rise_capacitance : 0.0024592375;
            fall_capacitance : 0.0024565750;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0020221920, -0.0020123040, -0.0020041760, -0.0019942400, -0.0019744000, -0.0019445760, -0.0019083680");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0029653760, 0.0029818240, 0.0029843520, 0.0029856640, 0.0029851360, 0.0029840640, 0.0029827680");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0023915562;
            rise_capacitance : 0.0024026250;
            fall_capacitance : 0.0023804875;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0025107040, -0.0025044320, -0.0025009760, -0.0025010720, -0.0025006080, -0.0025004960, -0.0025001600");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0024772000, 0.0024933120, 0.0024961920, 0.0024982560, 0.0024988000, 0.0024990400, 0.0024991200");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0022661312;
            rise_capacitance : 0.0022776875;
            fall_capacitance : 0.0022545750;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0024789120, -0.0024705760, -0.0024664000, -0.0024657120, -0.0024653920, -0.0024653440, -0.0024650080");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0024391840, 0.0024572160, 0.0024606720, 0.0024631200, 0.0024636000, 0.0024642240, 0.0024643840");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A & B & C)";
            max_capacitance : 0.0692380779;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0076208160, 0.0088071712, 0.0120362432, 0.0208627200, 0.0452539200, 0.1132261120, 0.3019049600", \
                        "0.0074716480, 0.0086826752, 0.0119733632, 0.0208929600, 0.0454268800, 0.1134693120, 0.3024137600", \
                        "0.0072409120, 0.0084514592, 0.0117581632, 0.0207544000, 0.0453696000, 0.1134613120, 0.3024249600", \
                        "0.0070500960, 0.0082312512, 0.0114952832, 0.0204950400, 0.0452025600, 0.1133589120, 0.3024073600", \
                        "0.0069432800, 0.0081053472, 0.0113229632, 0.0202286400, 0.0449155200, 0.1131541120, 0.3023209600", \
                        "0.0068802880, 0.0080338432, 0.0112352832, 0.0200936000, 0.0446340800, 0.1128357120, 0.3020553600", \
                        "0.0068499200, 0.0079967552, 0.0111844032, 0.0200200000, 0.0445524800, 0.1125221120, 0.3016585600");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0011405120, 0.0000151712, -0.0031320448, -0.0119199360, -0.0363187520, -0.1042954400, -0.2930393120", \
                        "0.0010803520, -0.0000326048, -0.0031596448, -0.0119270880, -0.0363574240, -0.1042886720, -0.2930998240", \
                        "0.0009428832, -0.0001527168, -0.0032476608, -0.0119744800, -0.0363779360, -0.1042967680, -0.2931031040", \
                        "0.0007542832, -0.0003372048, -0.0034075760, -0.0120810080, -0.0364299680, -0.1043180640, -0.2931113440", \
                        "0.0005988464, -0.0005077520, -0.0035963648, -0.0122597072, -0.0365459360, -0.1043725440, -0.2931333600", \
                        "0.0004978416, -0.0006201680, -0.0037343600, -0.0124395536, -0.0367315056, -0.1044925280, -0.2931891520", \
                        "0.0004417920, -0.0006847696, -0.0038164800, -0.0125561936, -0.0369025424, -0.1046798064, -0.2933110240");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0705629000, 0.0845933000, 0.1226380000, 0.2265600000, 0.5136310000, 1.3112400000, 3.5288200000", \
                        "0.0798682000, 0.0941566000, 0.1328810000, 0.2378840000, 0.5265450000, 1.3255200000, 3.5465600000", \
                        "0.1083550000, 0.1225990000, 0.1614560000, 0.2671830000, 0.5567050000, 1.3558900000, 3.5755800000", \
                        "0.1936860000, 0.2075360000, 0.2458340000, 0.3513330000, 0.6413120000, 1.4415400000, 3.6657000000", \
                        "0.4102990000, 0.4338680000, 0.4861430000, 0.5941880000, 0.8833470000, 1.6853900000, 3.9097200000", \
                        "0.9056730000, 0.9523270000, 1.0535000000, 1.2448000000, 1.5729500000, 2.3730800000, 4.5970300000", \
                        "2.0574200000, 2.1549600000, 2.3613300000, 2.7418400000, 3.3576200000, 4.3202300000, 6.5417800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0478207000, 0.0573629000, 0.0835791000, 0.1558050000, 0.3558520000, 0.9119040000, 2.4592100000", \
                        "0.0548660000, 0.0645163000, 0.0909798000, 0.1635140000, 0.3641200000, 0.9210650000, 2.4685500000", \
                        "0.0755273000, 0.0851716000, 0.1117620000, 0.1845860000, 0.3853950000, 0.9426020000, 2.4904000000", \
                        "0.1262520000, 0.1398180000, 0.1714020000, 0.2444780000, 0.4455490000, 1.0026700000, 2.5508100000", \
                        "0.2126410000, 0.2366320000, 0.2909630000, 0.4018560000, 0.6159510000, 1.1726900000, 2.7206500000", \
                        "0.3450390000, 0.3901930000, 0.4898570000, 0.6862350000, 1.0368200000, 1.6552000000, 3.2004800000", \
                        "0.4867170000, 0.5780120000, 0.7744720000, 1.1460600000, 1.7760800000, 2.8050600000, 4.5618200000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0664594000, 0.0846238000, 0.1351320000, 0.2755380000, 0.6658480000, 1.7505900000, 4.7653300000", \
                        "0.0664606000, 0.0846241000, 0.1353630000, 0.2762730000, 0.6677020000, 1.7557300000, 4.7738900000", \
                        "0.0664552000, 0.0846267000, 0.1351370000, 0.2760670000, 0.6675820000, 1.7557500000, 4.7754700000", \
                        "0.0727903000, 0.0881853000, 0.1356270000, 0.2762870000, 0.6672720000, 1.7541000000, 4.7761800000", \
                        "0.1294430000, 0.1424740000, 0.1746960000, 0.2866490000, 0.6678840000, 1.7548300000, 4.7788600000", \
                        "0.2661720000, 0.2876800000, 0.3384340000, 0.4392320000, 0.7189220000, 1.7541500000, 4.7756000000", \
                        "0.5884220000, 0.6232390000, 0.7063130000, 0.8734590000, 1.1811300000, 1.9279900000, 4.7792500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0479219000, 0.0602272000, 0.0942513000, 0.1882930000, 0.4492090000, 1.1741000000, 3.1886000000", \
                        "0.0477743000, 0.0601350000, 0.0943152000, 0.1884990000, 0.4498100000, 1.1758000000, 3.1936400000", \
                        "0.0482979000, 0.0599170000, 0.0938252000, 0.1884890000, 0.4498360000, 1.1754000000, 3.1926300000", \
                        "0.0701536000, 0.0806955000, 0.1071700000, 0.1905390000, 0.4498360000, 1.1758900000, 3.1930000000", \
                        "0.1273420000, 0.1419540000, 0.1768910000, 0.2542510000, 0.4664480000, 1.1760100000, 3.1920500000", \
                        "0.2575520000, 0.2807530000, 0.3350970000, 0.4460690000, 0.6701380000, 1.2402100000, 3.1926600000", \
                        "0.5669680000, 0.6051990000, 0.6926680000, 0.8695200000, 1.2021000000, 1.8331700000, 3.3940000000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0098330560, 0.0109826752, 0.0141666432, 0.0229696000, 0.0473672000, 0.1153445120, 0.3040905600", \
                        "0.0097277440, 0.0108928512, 0.0141106432, 0.0229622400, 0.0474563200, 0.1154293120, 0.3042713600", \
                        "0.0095351840, 0.0107124992, 0.0139543232, 0.0228576000, 0.0474014400, 0.1154069120, 0.3042265600", \
                        "0.0093565120, 0.0105226592, 0.0137484032, 0.0226737600, 0.0472841600, 0.1153509120, 0.3042009600", \
                        "0.0092654400, 0.0104188192, 0.0136130432, 0.0224875200, 0.0470840000, 0.1152101120, 0.3041321600", \
                        "0.0092289440, 0.0103776672, 0.0135589632, 0.0223936000, 0.0469056000, 0.1149861120, 0.3039833600", \
                        "0.0092273920, 0.0103721312, 0.0135418432, 0.0223617600, 0.0468590400, 0.1147845120, 0.3036809600");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0011755200, 0.0000459072, -0.0031072928, -0.0119020640, -0.0362937760, -0.1042745440, -0.2930121120", \
                        "0.0011344320, 0.0000120672, -0.0031264128, -0.0119026400, -0.0363377440, -0.1042707840, -0.2930829280", \
                        "0.0010264800, -0.0000808288, -0.0031945728, -0.0119393440, -0.0363538880, -0.1042772320, -0.2930856320", \
                        "0.0008747568, -0.0002282688, -0.0033196288, -0.0120222560, -0.0363941760, -0.1042940160, -0.2930922720", \
                        "0.0007491344, -0.0003650400, -0.0034716336, -0.0121625088, -0.0364846240, -0.1043362720, -0.2931093760", \
                        "0.0006664160, -0.0004558624, -0.0035839488, -0.0123083088, -0.0366303712, -0.1044299840, -0.2931526720", \
                        "0.0006094656, -0.0005170032, -0.0036568288, -0.0124057392, -0.0367706656, -0.1045788736, -0.2932482720");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0917056000, 0.1056860000, 0.1439570000, 0.2489240000, 0.5385860000, 1.3424000000, 3.5769700000", \
                        "0.1014250000, 0.1155780000, 0.1542570000, 0.2596950000, 0.5500960000, 1.3547900000, 3.5893800000", \
                        "0.1301740000, 0.1444360000, 0.1833500000, 0.2893840000, 0.5803530000, 1.3853800000, 3.6201700000", \
                        "0.2152660000, 0.2293890000, 0.2681080000, 0.3742930000, 0.6659430000, 1.4716500000, 3.7068000000", \
                        "0.4467890000, 0.4662520000, 0.5116940000, 0.6175720000, 0.9088260000, 1.7151100000, 3.9509600000", \
                        "0.9799610000, 1.0175200000, 1.1042600000, 1.2794200000, 1.5985900000, 2.4032800000, 4.6392000000", \
                        "2.2157400000, 2.2920500000, 2.4660400000, 2.8097000000, 3.3999200000, 4.3506300000, 6.5819700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0599737000, 0.0694950000, 0.0956653000, 0.1678500000, 0.3679260000, 0.9241050000, 2.4714700000", \
                        "0.0679115000, 0.0775163000, 0.1038810000, 0.1763360000, 0.3769010000, 0.9338550000, 2.4816300000", \
                        "0.0883427000, 0.0980726000, 0.1246010000, 0.1973030000, 0.3980540000, 0.9549660000, 2.5026900000", \
                        "0.1386830000, 0.1506060000, 0.1805490000, 0.2542280000, 0.4554920000, 1.0126400000, 2.5606800000", \
                        "0.2382260000, 0.2582410000, 0.3049610000, 0.4037290000, 0.6163010000, 1.1748100000, 2.7233200000", \
                        "0.4096740000, 0.4478230000, 0.5343710000, 0.7072240000, 1.0209200000, 1.6286800000, 3.1808200000", \
                        "0.6551990000, 0.7345440000, 0.9093950000, 1.2430500000, 1.8098400000, 2.7435600000, 4.4593400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0812135000, 0.0996177000, 0.1507000000, 0.2925290000, 0.6863120000, 1.7799000000, 4.8181800000", \
                        "0.0812070000, 0.0996116000, 0.1507910000, 0.2929280000, 0.6870880000, 1.7813100000, 4.8239200000", \
                        "0.0812085000, 0.0996147000, 0.1507050000, 0.2928770000, 0.6871330000, 1.7816200000, 4.8241700000", \
                        "0.0828938000, 0.1002110000, 0.1507510000, 0.2929460000, 0.6869170000, 1.7817800000, 4.8237700000", \
                        "0.1297120000, 0.1429860000, 0.1790210000, 0.2995590000, 0.6872970000, 1.7819000000, 4.8232900000", \
                        "0.2604140000, 0.2832010000, 0.3356260000, 0.4392240000, 0.7316710000, 1.7821200000, 4.8227800000", \
                        "0.5609850000, 0.6013630000, 0.6919770000, 0.8677410000, 1.1823100000, 1.9443300000, 4.8239500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0483651000, 0.0605127000, 0.0943360000, 0.1883030000, 0.4492130000, 1.1740900000, 3.1885900000", \
                        "0.0483436000, 0.0605053000, 0.0944143000, 0.1884960000, 0.4498200000, 1.1757900000, 3.1938800000", \
                        "0.0486236000, 0.0606182000, 0.0943508000, 0.1884960000, 0.4498070000, 1.1759000000, 3.1939000000", \
                        "0.0618163000, 0.0725997000, 0.1019610000, 0.1901130000, 0.4498290000, 1.1759500000, 3.1919200000", \
                        "0.1056100000, 0.1187200000, 0.1514630000, 0.2308870000, 0.4604770000, 1.1760000000, 3.1935100000", \
                        "0.2093820000, 0.2296140000, 0.2769040000, 0.3787630000, 0.5997860000, 1.2165200000, 3.1922200000", \
                        "0.4556910000, 0.4884670000, 0.5650890000, 0.7194450000, 1.0170100000, 1.6347400000, 3.3234500000");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0117022080, 0.0128475552, 0.0160346432, 0.0248502400, 0.0492628800, 0.1172581120, 0.3060729600", \
                        "0.0116294720, 0.0127800192, 0.0159760832, 0.0248136000, 0.0493225600, 0.1173317120, 0.3061945600", \
                        "0.0115244000, 0.0126830272, 0.0158880832, 0.0247452800, 0.0492739200, 0.1172933120, 0.3061625600", \
                        "0.0114282880, 0.0125832832, 0.0157812032, 0.0246547200, 0.0492112000, 0.1172549120, 0.3061417600", \
                        "0.0113921120, 0.0125410912, 0.0157216832, 0.0245694400, 0.0491174400, 0.1171829120, 0.3061049600", \
                        "0.0114050400, 0.0125514112, 0.0157244032, 0.0245444800, 0.0490428800, 0.1170709120, 0.3059849600", \
                        "0.0114493440, 0.0125925312, 0.0157559232, 0.0245721600, 0.0490542400, 0.1169701120, 0.3057897600");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0011093600, -0.0000214208, -0.0031761248, -0.0119698400, -0.0363551200, -0.1043365920, -0.2930700960", \
                        "0.0010712000, -0.0000518848, -0.0031923968, -0.0119705920, -0.0364067200, -0.1043401120, -0.2931524800", \
                        "0.0009700480, -0.0001399008, -0.0032576448, -0.0120055360, -0.0364223360, -0.1043468320, -0.2931554880", \
                        "0.0008290256, -0.0002766384, -0.0033740736, -0.0120832480, -0.0364601600, -0.1043626400, -0.2931617440", \
                        "0.0007114416, -0.0004045632, -0.0035142592, -0.0122141232, -0.0365452800, -0.1044022880, -0.2931780480", \
                        "0.0006342928, -0.0004897760, -0.0036197568, -0.0123487568, -0.0366802432, -0.1044902560, -0.2932184000", \
                        "0.0005807408, -0.0005474768, -0.0036888384, -0.0124410064, -0.0368117056, -0.1046285440, -0.2933084320");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.1032770000, 0.1173800000, 0.1556920000, 0.2596260000, 0.5442290000, 1.3319900000, 3.5210100000", \
                        "0.1133430000, 0.1275130000, 0.1659880000, 0.2701250000, 0.5554460000, 1.3442300000, 3.5329400000", \
                        "0.1430030000, 0.1572460000, 0.1958190000, 0.3002210000, 0.5857870000, 1.3747200000, 3.5634300000", \
                        "0.2288560000, 0.2430760000, 0.2816170000, 0.3861920000, 0.6721000000, 1.4613300000, 3.6501900000", \
                        "0.4680740000, 0.4854330000, 0.5267930000, 0.6306300000, 0.9163570000, 1.7058100000, 3.8950400000", \
                        "1.0264800000, 1.0593400000, 1.1371200000, 1.2999800000, 1.6078400000, 2.3960700000, 4.5850500000", \
                        "2.3182600000, 2.3838500000, 2.5377700000, 2.8551300000, 3.4196000000, 4.3468100000, 6.5316300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0656494000, 0.0751672000, 0.1013410000, 0.1735520000, 0.3736310000, 0.9298090000, 2.4772900000", \
                        "0.0737455000, 0.0833413000, 0.1096290000, 0.1820540000, 0.3826040000, 0.9396230000, 2.4871400000", \
                        "0.0934149000, 0.1031300000, 0.1296320000, 0.2022580000, 0.4029660000, 0.9600940000, 2.5076600000", \
                        "0.1398650000, 0.1508760000, 0.1795170000, 0.2528510000, 0.4539140000, 1.0111100000, 2.5592000000", \
                        "0.2367870000, 0.2529740000, 0.2920690000, 0.3817490000, 0.5918640000, 1.1499300000, 2.6982300000", \
                        "0.4139020000, 0.4448180000, 0.5159530000, 0.6605980000, 0.9387890000, 1.5378500000, 3.0883300000", \
                        "0.6838000000, 0.7501160000, 0.8979870000, 1.1822900000, 1.6667400000, 2.4924900000, 4.1810500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0925310000, 0.1106230000, 0.1607440000, 0.2998180000, 0.6862350000, 1.7593800000, 4.7401000000", \
                        "0.0925326000, 0.1106180000, 0.1607950000, 0.3001110000, 0.6874040000, 1.7621700000, 4.7460500000", \
                        "0.0925115000, 0.1106170000, 0.1607240000, 0.2999890000, 0.6873660000, 1.7620900000, 4.7461300000", \
                        "0.0922986000, 0.1101570000, 0.1607520000, 0.3001650000, 0.6873440000, 1.7618500000, 4.7456100000", \
                        "0.1307240000, 0.1436210000, 0.1822720000, 0.3048950000, 0.6868290000, 1.7609000000, 4.7487500000", \
                        "0.2575800000, 0.2799060000, 0.3316640000, 0.4349340000, 0.7281910000, 1.7622500000, 4.7462900000", \
                        "0.5456690000, 0.5864110000, 0.6788760000, 0.8569630000, 1.1692300000, 1.9267300000, 4.7467600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0013896100, 0.0038620600, 0.0107335000, 0.0298310000, 0.0829071000, 0.2304180000");
                    values("0.0484368000, 0.0605650000, 0.0943505000, 0.1883020000, 0.4492070000, 1.1741000000, 3.1886000000", \
                        "0.0484464000, 0.0605625000, 0.0944554000, 0.1885030000, 0.4498870000, 1.1760100000, 3.1932800000", \
                        "0.0486181000, 0.0606777000, 0.0943811000, 0.1884730000, 0.4498380000, 1.1757900000, 3.1928500000", \
                        "0.0565683000, 0.0679235000, 0.0991412000, 0.1896410000, 0.4497070000, 1.1759900000, 3.1933500000", \
                        "0.0877448000, 0.1000030000, 0.1325570000, 0.2177860000, 0.4589520000, 1.1754700000, 3.1933400000", \
                        "0.1763870000, 0.1936180000, 0.2348970000, 0.3272210000, 0.5583800000, 1.2112400000, 3.1922900000", \
                        "0.4002030000, 0.4278530000, 0.4925120000, 0.6246410000, 0.8873400000, 1.5156800000, 3.3081800000");
                }
            }
        }
    }
}
