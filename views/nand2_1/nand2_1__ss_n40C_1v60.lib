/* nand2_1 at ss_n40C_1v60: written by tcl/char.tcl from ngspice runs on nand2_1.rc.spice (nand2_1); do not edit. */
library ("dulab_nand2_1__ss_n40C_1v60") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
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
    cell ("nand2_1") {
        leakage_power () {
            value : 0.0000028422;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0000028422;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0000071054;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0000007105;
            when : "A&B";
        }
        area : 3.7536000000;
        cell_leakage_power : 0.0000033751;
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
            capacitance : 0.0024791969;
            rise_capacitance : 0.0024799312;
            fall_capacitance : 0.0024784625;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0016377600, -0.0016253120, -0.0016127680, -0.0015914496, -0.0015619216, -0.0015271072, -0.0014923792");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0023259040, 0.0023339520, 0.0023354080, 0.0023342080, 0.0023314880, 0.0023296960, 0.0023282240");
                }
            }
            max_transition : 5.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0023878937;
            rise_capacitance : 0.0023994312;
            fall_capacitance : 0.0023763562;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0018571840, -0.0018482720, -0.0018458560, -0.0018447680, -0.0018443520, -0.0018439680, -0.0018437600");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0018283520, 0.0018382080, 0.0018413920, 0.0018415200, 0.0018419360, 0.0018423040, 0.0018425760");
                }
            }
            max_transition : 5.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A & B)";
            max_capacitance : 0.2739050000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0080664800, 0.0093326688, 0.0128289152, 0.0226349440, 0.0505336640, 0.1302638720, 0.3582416000", \
                        "0.0078671040, 0.0091512928, 0.0127045952, 0.0225848640, 0.0505312640, 0.1302830720, 0.3583040000", \
                        "0.0076586080, 0.0089190048, 0.0124717952, 0.0224243840, 0.0504592640, 0.1302622720, 0.3583184000", \
                        "0.0075264480, 0.0087560288, 0.0122493952, 0.0221707840, 0.0502826240, 0.1301806720, 0.3582944000", \
                        "0.0074463360, 0.0086615648, 0.0121194752, 0.0219626240, 0.0500235840, 0.1299998720, 0.3582128000", \
                        "0.0073960320, 0.0086034048, 0.0120433152, 0.0218464640, 0.0498219840, 0.1297390720, 0.3580320000", \
                        "0.0073737920, 0.0085735808, 0.0119997952, 0.0217803840, 0.0497122240, 0.1295390720, 0.3577712000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("-0.0013347824, -0.0025050496, -0.0058905008, -0.0156212288, -0.0434847856, -0.1232000800, -0.3512750048", \
                        "-0.0014203520, -0.0025680832, -0.0059237840, -0.0156320832, -0.0434847520, -0.1231965408, -0.3512359504", \
                        "-0.0015838384, -0.0027087168, -0.0060178960, -0.0156776288, -0.0435019872, -0.1232017808, -0.3512301600", \
                        "-0.0017678720, -0.0028983200, -0.0061873264, -0.0157850480, -0.0435509392, -0.1232204640, -0.3512340944", \
                        "-0.0019029072, -0.0030542608, -0.0063746864, -0.0159658816, -0.0436630112, -0.1232702176, -0.3512523488", \
                        "-0.0019900064, -0.0031552816, -0.0065062752, -0.0161462640, -0.0438470880, -0.1233831760, -0.3513016864", \
                        "-0.0020350128, -0.0032116160, -0.0065847840, -0.0162636208, -0.0440226112, -0.1235671648, -0.3514137648");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0594281000, 0.0744496000, 0.1158390000, 0.2317070000, 0.5610680000, 1.5021500000, 4.1933300000", \
                        "0.0682134000, 0.0834052000, 0.1253850000, 0.2420330000, 0.5719080000, 1.5132200000, 4.2046500000", \
                        "0.0969165000, 0.1118240000, 0.1537520000, 0.2711430000, 0.6019730000, 1.5438400000, 4.2356100000", \
                        "0.1825980000, 0.1973830000, 0.2385140000, 0.3554450000, 0.6870470000, 1.6299400000, 4.3223100000", \
                        "0.3890470000, 0.4170870000, 0.4775860000, 0.5988020000, 0.9294900000, 1.8730800000, 4.5665000000", \
                        "0.8628930000, 0.9190500000, 1.0375100000, 1.2522900000, 1.6193300000, 2.5612500000, 5.2551300000", \
                        "1.9660200000, 2.0851500000, 2.3294300000, 2.7559400000, 3.4332000000, 4.5087100000, 7.1990200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0308281000, 0.0378439000, 0.0574891000, 0.1130720000, 0.2715940000, 0.7247960000, 2.0208100000", \
                        "0.0382990000, 0.0454328000, 0.0652371000, 0.1209400000, 0.2795210000, 0.7327460000, 2.0289300000", \
                        "0.0596353000, 0.0673637000, 0.0872386000, 0.1431470000, 0.3018580000, 0.7551410000, 2.0514200000", \
                        "0.1007920000, 0.1144330000, 0.1449220000, 0.2062390000, 0.3649390000, 0.8182600000, 2.1145800000", \
                        "0.1704090000, 0.1954420000, 0.2502980000, 0.3557120000, 0.5440570000, 0.9965600000, 2.2926200000", \
                        "0.2730130000, 0.3222420000, 0.4268540000, 0.6197760000, 0.9486520000, 1.5026200000, 2.7955300000", \
                        "0.3568350000, 0.4615330000, 0.6764540000, 1.0527700000, 1.6592900000, 2.6287400000, 4.2225600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0514076000, 0.0704780000, 0.1250770000, 0.2813570000, 0.7284160000, 2.0072400000, 5.6652800000", \
                        "0.0514087000, 0.0704778000, 0.1250780000, 0.2813560000, 0.7284160000, 2.0072400000, 5.6652800000", \
                        "0.0514022000, 0.0704749000, 0.1250770000, 0.2813560000, 0.7284160000, 2.0072400000, 5.6652800000", \
                        "0.0608436000, 0.0759695000, 0.1255380000, 0.2813560000, 0.7284160000, 2.0072400000, 5.6652800000", \
                        "0.1161480000, 0.1316930000, 0.1671960000, 0.2909960000, 0.7284160000, 2.0072400000, 5.6652800000", \
                        "0.2431330000, 0.2691330000, 0.3268280000, 0.4405270000, 0.7687170000, 2.0072400000, 5.6652800000", \
                        "0.5487810000, 0.5911040000, 0.6863000000, 0.8743910000, 1.2156500000, 2.1332200000, 5.6652800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0251151000, 0.0339992000, 0.0593593000, 0.1317940000, 0.3388330000, 0.9309760000, 2.6247500000", \
                        "0.0250375000, 0.0339677000, 0.0593603000, 0.1317940000, 0.3388330000, 0.9309760000, 2.6247500000", \
                        "0.0297609000, 0.0369233000, 0.0598457000, 0.1317930000, 0.3388340000, 0.9309760000, 2.6247500000", \
                        "0.0523551000, 0.0611743000, 0.0822235000, 0.1392750000, 0.3388330000, 0.9309760000, 2.6247500000", \
                        "0.1029160000, 0.1167270000, 0.1481380000, 0.2134850000, 0.3692790000, 0.9309760000, 2.6247500000", \
                        "0.2207550000, 0.2431010000, 0.2931630000, 0.3940060000, 0.5872560000, 1.0261200000, 2.6247500000", \
                        "0.5132920000, 0.5506120000, 0.6313690000, 0.7909190000, 1.0910100000, 1.6481000000, 2.8978700000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0099264160, 0.0111392288, 0.0145847552, 0.0243674240, 0.0522771840, 0.1320334720, 0.3600480000", \
                        "0.0098142240, 0.0110392608, 0.0145084352, 0.0243194240, 0.0522472640, 0.1320110720, 0.3600592000", \
                        "0.0096777440, 0.0109031488, 0.0143850752, 0.0242346240, 0.0522021440, 0.1319886720, 0.3600608000", \
                        "0.0095880480, 0.0108011968, 0.0142609152, 0.0241077440, 0.0521152640, 0.1319470720, 0.3600480000", \
                        "0.0095439200, 0.0107497088, 0.0141897152, 0.0240007040, 0.0519903040, 0.1318606720, 0.3600096000", \
                        "0.0095262880, 0.0107271008, 0.0141562752, 0.0239443840, 0.0518911040, 0.1317374720, 0.3599248000", \
                        "0.0095310560, 0.0107279168, 0.0141485952, 0.0239210240, 0.0518405440, 0.1316398720, 0.3598016000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("-0.0013340672, -0.0025126416, -0.0059059344, -0.0156408384, -0.0435060944, -0.1232218752, -0.3512926864", \
                        "-0.0013943216, -0.0025568256, -0.0059286432, -0.0156470144, -0.0435040560, -0.1232174400, -0.3512570496", \
                        "-0.0015171536, -0.0026617840, -0.0059989328, -0.0156811520, -0.0435167696, -0.1232210432, -0.3512508128", \
                        "-0.0016613952, -0.0028081392, -0.0061281664, -0.0157629840, -0.0435541472, -0.1232352480, -0.3512533056", \
                        "-0.0017678848, -0.0029298304, -0.0062724304, -0.0159014960, -0.0436401824, -0.1232735472, -0.3512672160", \
                        "-0.0018386704, -0.0030099776, -0.0063745328, -0.0160399456, -0.0437815040, -0.1233605584, -0.3513052672", \
                        "-0.0018885072, -0.0030652416, -0.0064419536, -0.0161329744, -0.0439168960, -0.1235023040, -0.3513918704");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0751699000, 0.0895507000, 0.1299030000, 0.2435420000, 0.5666520000, 1.4891700000, 4.1263400000", \
                        "0.0848190000, 0.0993318000, 0.1399500000, 0.2538970000, 0.5772070000, 1.4998200000, 4.1371300000", \
                        "0.1141600000, 0.1286870000, 0.1694600000, 0.2838360000, 0.6075920000, 1.5304600000, 4.1679800000", \
                        "0.2003030000, 0.2146760000, 0.2551920000, 0.3695360000, 0.6937350000, 1.6170900000, 4.2549200000", \
                        "0.4244230000, 0.4468090000, 0.4985870000, 0.6140740000, 0.9378760000, 1.8615800000, 4.4999100000", \
                        "0.9374410000, 0.9811690000, 1.0810000000, 1.2765200000, 1.6295200000, 2.5520900000, 5.1905000000", \
                        "2.1299500000, 2.2200000000, 2.4222100000, 2.8076200000, 3.4533900000, 4.5031000000, 7.1384800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0363586000, 0.0433111000, 0.0628856000, 0.1184210000, 0.2769200000, 0.7301130000, 2.0262500000", \
                        "0.0443708000, 0.0514115000, 0.0711023000, 0.1267260000, 0.2852690000, 0.7384800000, 2.0346800000", \
                        "0.0645882000, 0.0719849000, 0.0919097000, 0.1477420000, 0.3064070000, 0.7596700000, 2.0559700000", \
                        "0.1084230000, 0.1193680000, 0.1453940000, 0.2052900000, 0.3644600000, 0.8179550000, 2.1143400000", \
                        "0.1915760000, 0.2115260000, 0.2564800000, 0.3462040000, 0.5265930000, 0.9815590000, 2.2785100000", \
                        "0.3334410000, 0.3736750000, 0.4612990000, 0.6258590000, 0.9103470000, 1.4382300000, 2.7396800000", \
                        "0.5216930000, 0.6108780000, 0.7979140000, 1.1292500000, 1.6608600000, 2.5074200000, 4.0263800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0630634000, 0.0818634000, 0.1356170000, 0.2892420000, 0.7283610000, 1.9837000000, 5.5736200000", \
                        "0.0630624000, 0.0818616000, 0.1356170000, 0.2892420000, 0.7283610000, 1.9837000000, 5.5736200000", \
                        "0.0630612000, 0.0818639000, 0.1356170000, 0.2892420000, 0.7283610000, 1.9837000000, 5.5736200000", \
                        "0.0668704000, 0.0837964000, 0.1355810000, 0.2892430000, 0.7283610000, 1.9837100000, 5.5736200000", \
                        "0.1156040000, 0.1309890000, 0.1681840000, 0.2963310000, 0.7283610000, 1.9837100000, 5.5736200000", \
                        "0.2359060000, 0.2628450000, 0.3219420000, 0.4364350000, 0.7660980000, 1.9837100000, 5.5736200000", \
                        "0.5174200000, 0.5657620000, 0.6694440000, 0.8637360000, 1.2053900000, 2.1100800000, 5.5736300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0251559000, 0.0340127000, 0.0593638000, 0.1317930000, 0.3388300000, 0.9309760000, 2.6247500000", \
                        "0.0251649000, 0.0340156000, 0.0593642000, 0.1317920000, 0.3388300000, 0.9309760000, 2.6247500000", \
                        "0.0272878000, 0.0354279000, 0.0596626000, 0.1317930000, 0.3388300000, 0.9309760000, 2.6247500000", \
                        "0.0417907000, 0.0501372000, 0.0722748000, 0.1362040000, 0.3388300000, 0.9309760000, 2.6247500000", \
                        "0.0799164000, 0.0915574000, 0.1190910000, 0.1829170000, 0.3575160000, 0.9309750000, 2.6247500000", \
                        "0.1702540000, 0.1889260000, 0.2313300000, 0.3180310000, 0.5009810000, 0.9906450000, 2.6247500000", \
                        "0.3981120000, 0.4285140000, 0.4963460000, 0.6308080000, 0.8851300000, 1.4062300000, 2.7975800000");
                }
            }
        }
    }
}
