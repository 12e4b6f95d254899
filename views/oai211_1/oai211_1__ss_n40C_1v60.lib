/* oai211_1 at ss_n40C_1v60: written by tcl/char.tcl from ngspice runs on oai211_1.rc.spice (oai211_1); do not edit. */
library ("dulab_oai211_1__ss_n40C_1v60") {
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
    cell ("oai211_1") {
        leakage_power () {
            value : 6.003728e-09;
            when : "!A1&!A2&!B1&!C1";
        }
        leakage_power () {
            value : 1.555290e-08;
            when : "!A1&!A2&!B1&C1";
        }
        leakage_power () {
            value : 1.188613e-08;
            when : "!A1&!A2&B1&!C1";
        }
        leakage_power () {
            value : 1.246220e-07;
            when : "!A1&!A2&B1&C1";
        }
        leakage_power () {
            value : 7.591808e-09;
            when : "!A1&A2&!B1&!C1";
        }
        leakage_power () {
            value : 6.607090e-08;
            when : "!A1&A2&!B1&C1";
        }
        leakage_power () {
            value : 9.035760e-08;
            when : "!A1&A2&B1&!C1";
        }
        leakage_power () {
            value : 1.184877e-03;
            when : "!A1&A2&B1&C1";
        }
        leakage_power () {
            value : 7.585920e-09;
            when : "A1&!A2&!B1&!C1";
        }
        leakage_power () {
            value : 6.606442e-08;
            when : "A1&!A2&!B1&C1";
        }
        leakage_power () {
            value : 9.035760e-08;
            when : "A1&!A2&B1&!C1";
        }
        leakage_power () {
            value : 7.908528e-04;
            when : "A1&!A2&B1&C1";
        }
        leakage_power () {
            value : 7.586624e-09;
            when : "A1&A2&!B1&!C1";
        }
        leakage_power () {
            value : 6.611840e-08;
            when : "A1&A2&!B1&C1";
        }
        leakage_power () {
            value : 9.035760e-08;
            when : "A1&A2&B1&!C1";
        }
        leakage_power () {
            value : 1.184882e-03;
            when : "A1&A2&B1&C1";
        }
        area : 7.5072000000;
        cell_footprint : "dulab__oai211";
        cell_leakage_power : 1.975788e-04;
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
            capacitance : 0.0022428062;
            rise_capacitance : 0.0022553937;
            fall_capacitance : 0.0022302187;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0024908160, -0.0024826400, -0.0024793760, -0.0024789600, -0.0024784800, -0.0024784480, -0.0024783360");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0024526080, 0.0024706880, 0.0024742400, 0.0024765600, 0.0024771360, 0.0024774080, 0.0024776320");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0023329562;
            rise_capacitance : 0.0023450500;
            fall_capacitance : 0.0023208625;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0024423840, -0.0024398080, -0.0024388320, -0.0024393920, -0.0024394080, -0.0024396480, -0.0024397120");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0024294560, 0.0024369600, 0.0024377440, 0.0024380000, 0.0024380320, 0.0024382560, 0.0024385760");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0023964000;
            rise_capacitance : 0.0024074500;
            fall_capacitance : 0.0023853500;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0025111200, -0.0025032640, -0.0024995840, -0.0024995840, -0.0024990560, -0.0024988960, -0.0024986560");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0024751520, 0.0024915200, 0.0024944320, 0.0024966080, 0.0024970720, 0.0024976320, 0.0024976640");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C1") {
            direction : "input";
            capacitance : 0.0024698687;
            rise_capacitance : 0.0024711437;
            fall_capacitance : 0.0024685937;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0021420800, -0.0021305280, -0.0021222080, -0.0021123840, -0.0020938240, -0.0020659520, -0.0020321440");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0029829760, 0.0030006560, 0.0030036000, 0.0030055040, 0.0030050880, 0.0030040800, 0.0030028480");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 | A2) & B1 & C1)";
            max_capacitance : 0.0311308225;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0140506080, 0.0149869376, 0.0172848000, 0.0229102080, 0.0366544640, 0.0702933440, 0.1522896000", \
                        "0.0139897760, 0.0149285376, 0.0172305600, 0.0228646080, 0.0366568640, 0.0703269440, 0.1524208000", \
                        "0.0139205440, 0.0148637376, 0.0171708800, 0.0228097280, 0.0366127040, 0.0703106240, 0.1524560000", \
                        "0.0138777440, 0.0148190976, 0.0171260800, 0.0227641280, 0.0365803840, 0.0703320640, 0.1526352000", \
                        "0.0138990560, 0.0148366976, 0.0171358400, 0.0227671680, 0.0365699840, 0.0703680640, 0.1529504000", \
                        "0.0139818560, 0.0149166976, 0.0172086400, 0.0228305280, 0.0366216640, 0.0703970240, 0.1531856000", \
                        "0.0140854880, 0.0150190976, 0.0173080000, 0.0229002880, 0.0366688640, 0.0704623040, 0.1532640000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0020999200, 0.0011710176, -0.0011072480, -0.0066947200, -0.0204227520, -0.0541554560, -0.1368543360", \
                        "0.0020538240, 0.0011263776, -0.0011505280, -0.0067369920, -0.0204620320, -0.0541575360, -0.1368673280", \
                        "0.0019937440, 0.0010683936, -0.0012030400, -0.0067864000, -0.0205071680, -0.0542001440, -0.1369091200", \
                        "0.0019099040, 0.0009906976, -0.0012695360, -0.0068378080, -0.0205445440, -0.0542282240, -0.1369322080", \
                        "0.0018167040, 0.0008988096, -0.0013573440, -0.0069108640, -0.0205937600, -0.0542566880, -0.1369496480", \
                        "0.0017575680, 0.0008364256, -0.0014271680, -0.0069906080, -0.0206688640, -0.0543084960, -0.1369762880", \
                        "0.0017333760, 0.0008097376, -0.0014597280, -0.0070355520, -0.0207341440, -0.0543833440, -0.1370328800");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.2615280000, 0.2865030000, 0.3468000000, 0.4919710000, 0.8429340000, 1.6969500000, 3.7852200000", \
                        "0.2706430000, 0.2956760000, 0.3560630000, 0.5014370000, 0.8526770000, 1.7074300000, 3.7972900000", \
                        "0.2997310000, 0.3248520000, 0.3854310000, 0.5309970000, 0.8825420000, 1.7375100000, 3.8274900000", \
                        "0.3805580000, 0.4056900000, 0.4663300000, 0.6120680000, 0.9640910000, 1.8196500000, 3.9100700000", \
                        "0.6037780000, 0.6288830000, 0.6894870000, 0.8353420000, 1.1873800000, 2.0433100000, 4.1343400000", \
                        "1.1994200000, 1.2308800000, 1.3029900000, 1.4612600000, 1.8150900000, 2.6715000000, 4.7631300000", \
                        "2.6358700000, 2.6888800000, 2.8068100000, 3.0487900000, 3.5210200000, 4.4362400000, 6.5329300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0839334000, 0.0923059000, 0.1124220000, 0.1607440000, 0.2776850000, 0.5630510000, 1.2625900000", \
                        "0.0921696000, 0.1005490000, 0.1206840000, 0.1691000000, 0.2862230000, 0.5719020000, 1.2715800000", \
                        "0.1130530000, 0.1214640000, 0.1416520000, 0.1900690000, 0.3072160000, 0.5929520000, 1.2926800000", \
                        "0.1627470000, 0.1716910000, 0.1925890000, 0.2412850000, 0.3585850000, 0.6444540000, 1.3441900000", \
                        "0.2699250000, 0.2818110000, 0.3086630000, 0.3672460000, 0.4939510000, 0.7812450000, 1.4812800000", \
                        "0.4763200000, 0.4975540000, 0.5440100000, 0.6370970000, 0.8115740000, 1.1486300000, 1.8636300000", \
                        "0.8165250000, 0.8601610000, 0.9540460000, 1.1361800000, 1.4538300000, 1.9711000000, 2.8629600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.2142140000, 0.2451460000, 0.3205930000, 0.5046990000, 0.9548240000, 2.0569400000, 4.7574900000", \
                        "0.2142160000, 0.2451480000, 0.3205940000, 0.5049480000, 0.9554700000, 2.0582300000, 4.7599300000", \
                        "0.2142280000, 0.2451570000, 0.3206020000, 0.5050390000, 0.9554550000, 2.0579900000, 4.7598600000", \
                        "0.2142430000, 0.2451660000, 0.3206120000, 0.5050360000, 0.9554980000, 2.0577600000, 4.7598700000", \
                        "0.2178080000, 0.2475840000, 0.3211360000, 0.5050150000, 0.9554530000, 2.0579500000, 4.7599400000", \
                        "0.2912900000, 0.3199190000, 0.3867170000, 0.5464930000, 0.9658810000, 2.0583200000, 4.7601300000", \
                        "0.5172860000, 0.5547140000, 0.6381420000, 0.8181300000, 1.1998200000, 2.1454700000, 4.7600300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0593294000, 0.0695980000, 0.0947907000, 0.1566330000, 0.3084480000, 0.6809830000, 1.5948700000", \
                        "0.0593346000, 0.0695989000, 0.0947877000, 0.1567240000, 0.3086520000, 0.6815900000, 1.5964900000", \
                        "0.0593517000, 0.0696145000, 0.0947986000, 0.1567010000, 0.3086460000, 0.6813560000, 1.5957200000", \
                        "0.0637764000, 0.0734717000, 0.0975821000, 0.1578270000, 0.3086550000, 0.6814990000, 1.5964800000", \
                        "0.0885423000, 0.0991014000, 0.1240900000, 0.1827540000, 0.3227890000, 0.6834060000, 1.5964800000", \
                        "0.1668150000, 0.1811770000, 0.2127280000, 0.2787170000, 0.4205220000, 0.7520820000, 1.6126400000", \
                        "0.3661760000, 0.3903990000, 0.4419270000, 0.5419840000, 0.7206380000, 1.0646300000, 1.8601400000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0129930720, 0.0139302816, 0.0162299200, 0.0218583680, 0.0356301440, 0.0692819840, 0.1512768000", \
                        "0.0128980160, 0.0138390816, 0.0161380800, 0.0217716480, 0.0355567040, 0.0692194240, 0.1512864000", \
                        "0.0127890240, 0.0137354016, 0.0160492800, 0.0216922880, 0.0354989440, 0.0691973440, 0.1513456000", \
                        "0.0126988960, 0.0136427136, 0.0159465600, 0.0216033280, 0.0354331840, 0.0691994240, 0.1515056000", \
                        "0.0126847200, 0.0136236256, 0.0159163200, 0.0215538880, 0.0353688640, 0.0691815040, 0.1517648000", \
                        "0.0127305920, 0.0136666336, 0.0159497600, 0.0215724480, 0.0353581440, 0.0691379840, 0.1519504000", \
                        "0.0128114560, 0.0137453216, 0.0160272000, 0.0216386880, 0.0353909440, 0.0691373440, 0.1519264000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0012481280, 0.0003250176, -0.0019470400, -0.0075356960, -0.0212788640, -0.0549729920, -0.1376521120", \
                        "0.0012454880, 0.0003300096, -0.0019316480, -0.0075126560, -0.0212422560, -0.0549573600, -0.1376961920", \
                        "0.0011778880, 0.0002746496, -0.0019641760, -0.0075189280, -0.0212265280, -0.0549284960, -0.1376605600", \
                        "0.0010113920, 0.0001195456, -0.0020929920, -0.0076028320, -0.0212657440, -0.0549371520, -0.1376534400", \
                        "0.0008283856, -0.0000727008, -0.0022910752, -0.0077812800, -0.0213884160, -0.0549997440, -0.1376786560", \
                        "0.0007137264, -0.0002002576, -0.0024473840, -0.0079772336, -0.0215898080, -0.0551477760, -0.1377573120", \
                        "0.0006463168, -0.0002737216, -0.0025349072, -0.0080961840, -0.0217663056, -0.0553576192, -0.1379218880");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.2448240000, 0.2697970000, 0.3300610000, 0.4751120000, 0.8258210000, 1.6795700000, 3.7676600000", \
                        "0.2518450000, 0.2769190000, 0.3373500000, 0.4826420000, 0.8336690000, 1.6880000000, 3.7772800000", \
                        "0.2772820000, 0.3024750000, 0.3631770000, 0.5088650000, 0.8603740000, 1.7150900000, 3.8045600000", \
                        "0.3556310000, 0.3808030000, 0.4414100000, 0.5874280000, 0.9396100000, 1.7950700000, 3.8851100000", \
                        "0.5841090000, 0.6091470000, 0.6694730000, 0.8150430000, 1.1669800000, 2.0229300000, 4.1137900000", \
                        "1.1921200000, 1.2271700000, 1.3047200000, 1.4649500000, 1.8148000000, 2.6692800000, 4.7599900000", \
                        "2.5693600000, 2.6335200000, 2.7743200000, 3.0608100000, 3.5862000000, 4.5012700000, 6.5868400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0712005000, 0.0790469000, 0.0980200000, 0.1440240000, 0.2562780000, 0.5313690000, 1.2067400000", \
                        "0.0799099000, 0.0878242000, 0.1069560000, 0.1531310000, 0.2658100000, 0.5411840000, 1.2169200000", \
                        "0.1010890000, 0.1091200000, 0.1283940000, 0.1748200000, 0.2876130000, 0.5631200000, 1.2388200000", \
                        "0.1497310000, 0.1587000000, 0.1794990000, 0.2267040000, 0.3397850000, 0.6157050000, 1.2915600000", \
                        "0.2505090000, 0.2633340000, 0.2916850000, 0.3513340000, 0.4765620000, 0.7545610000, 1.4310900000", \
                        "0.4364140000, 0.4605180000, 0.5118150000, 0.6117860000, 0.7915550000, 1.1256100000, 1.8200500000", \
                        "0.7260720000, 0.7773770000, 0.8836120000, 1.0836600000, 1.4177200000, 1.9451800000, 2.8301200000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.2142200000, 0.2451480000, 0.3205970000, 0.5047040000, 0.9548450000, 2.0569400000, 4.7574900000", \
                        "0.2142180000, 0.2451510000, 0.3208680000, 0.5049990000, 0.9553880000, 2.0579400000, 4.7596800000", \
                        "0.2142230000, 0.2451570000, 0.3206020000, 0.5049300000, 0.9553540000, 2.0578300000, 4.7600000000", \
                        "0.2142480000, 0.2451730000, 0.3208690000, 0.5049660000, 0.9555690000, 2.0580100000, 4.7601500000", \
                        "0.2200980000, 0.2489680000, 0.3219620000, 0.5049300000, 0.9555620000, 2.0582400000, 4.7595800000", \
                        "0.3446730000, 0.3718160000, 0.4322930000, 0.5716950000, 0.9701190000, 2.0579400000, 4.7600200000", \
                        "0.6669060000, 0.7119420000, 0.8092710000, 0.9968970000, 1.3412900000, 2.1885600000, 4.7602100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0500972000, 0.0600025000, 0.0843878000, 0.1442580000, 0.2910310000, 0.6507780000, 1.5332200000", \
                        "0.0500971000, 0.0600046000, 0.0844151000, 0.1443930000, 0.2913350000, 0.6514730000, 1.5350400000", \
                        "0.0501933000, 0.0600787000, 0.0844143000, 0.1443630000, 0.2913370000, 0.6515310000, 1.5349700000", \
                        "0.0566590000, 0.0658814000, 0.0886862000, 0.1461030000, 0.2913240000, 0.6515850000, 1.5351900000", \
                        "0.0854539000, 0.0955327000, 0.1194950000, 0.1752710000, 0.3082300000, 0.6540810000, 1.5352800000", \
                        "0.1711370000, 0.1852760000, 0.2162730000, 0.2796790000, 0.4144230000, 0.7301330000, 1.5538200000", \
                        "0.3891330000, 0.4120160000, 0.4616400000, 0.5570060000, 0.7261190000, 1.0587600000, 1.8192300000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0109799680, 0.0119226976, 0.0142280000, 0.0198478080, 0.0335855040, 0.0673248640, 0.1500224000", \
                        "0.0109041440, 0.0118598016, 0.0141864000, 0.0198450880, 0.0336331840, 0.0673778240, 0.1501008000", \
                        "0.0107362720, 0.0117001056, 0.0140462400, 0.0197386880, 0.0335735040, 0.0673531840, 0.1500944000", \
                        "0.0105701920, 0.0115240416, 0.0138601600, 0.0195527680, 0.0334307840, 0.0672688640, 0.1500544000", \
                        "0.0104933920, 0.0114354496, 0.0137475200, 0.0193948480, 0.0332378240, 0.0670991040, 0.1499408000", \
                        "0.0104741440, 0.0114134816, 0.0137136000, 0.0193348480, 0.0331178240, 0.0669066240, 0.1497408000", \
                        "0.0104911200, 0.0114263616, 0.0137174400, 0.0193246080, 0.0330875840, 0.0668011840, 0.1495248000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0022191520, 0.0012971136, -0.0009724960, -0.0065636160, -0.0202668000, -0.0539910720, -0.1366592480", \
                        "0.0021938560, 0.0012746016, -0.0009879840, -0.0065624480, -0.0202770560, -0.0539660800, -0.1366730240", \
                        "0.0021253440, 0.0012111616, -0.0010410080, -0.0065992800, -0.0202972640, -0.0539758080, -0.1366774720", \
                        "0.0020087520, 0.0010984416, -0.0011432480, -0.0066783360, -0.0203467840, -0.0540012320, -0.1366888320", \
                        "0.0018879680, 0.0009741536, -0.0012736160, -0.0068058240, -0.0204471360, -0.0540608480, -0.1367185120", \
                        "0.0018187360, 0.0008990816, -0.0013616160, -0.0069179200, -0.0205783040, -0.0541764800, -0.1367876480", \
                        "0.0017902080, 0.0008670016, -0.0014010560, -0.0069750560, -0.0206660160, -0.0543003840, -0.1369114400");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0908487000, 0.1022950000, 0.1299470000, 0.1967250000, 0.3590530000, 0.7558440000, 1.7281800000", \
                        "0.1008790000, 0.1124490000, 0.1403000000, 0.2074510000, 0.3700110000, 0.7669360000, 1.7393500000", \
                        "0.1298510000, 0.1415000000, 0.1695770000, 0.2370920000, 0.4001820000, 0.7974960000, 1.7701200000", \
                        "0.2149850000, 0.2265220000, 0.2544680000, 0.3219670000, 0.4855280000, 0.8835220000, 1.8566400000", \
                        "0.4468260000, 0.4627860000, 0.4969620000, 0.5656440000, 0.7286070000, 1.1267600000, 2.1004600000", \
                        "0.9807850000, 1.0115700000, 1.0770100000, 1.2018900000, 1.4166100000, 1.8161800000, 2.7890900000", \
                        "2.2183400000, 2.2808800000, 2.4126800000, 2.6598600000, 3.0742900000, 3.7139600000, 4.7362300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0739056000, 0.0823161000, 0.1024830000, 0.1508430000, 0.2677930000, 0.5531300000, 1.2524900000", \
                        "0.0819138000, 0.0903652000, 0.1106100000, 0.1591610000, 0.2763500000, 0.5620980000, 1.2618600000", \
                        "0.1025710000, 0.1110710000, 0.1314180000, 0.1800870000, 0.2974280000, 0.5832930000, 1.2830700000", \
                        "0.1567910000, 0.1662660000, 0.1879810000, 0.2370540000, 0.3547830000, 0.6409390000, 1.3408600000", \
                        "0.2703260000, 0.2851050000, 0.3174420000, 0.3834180000, 0.5146320000, 0.8027180000, 1.5035000000", \
                        "0.4725760000, 0.4997200000, 0.5584210000, 0.6738780000, 0.8815720000, 1.2424400000, 1.9591200000", \
                        "0.7870580000, 0.8413620000, 0.9570380000, 1.1788400000, 1.5624600000, 2.1777200000, 3.1596400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0878938000, 0.1028990000, 0.1398130000, 0.2306140000, 0.4534100000, 0.9963210000, 2.3186800000", \
                        "0.0878894000, 0.1029040000, 0.1398250000, 0.2306900000, 0.4534970000, 0.9964280000, 2.3186600000", \
                        "0.0878889000, 0.1029060000, 0.1398470000, 0.2307330000, 0.4535080000, 0.9964450000, 2.3190800000", \
                        "0.0894145000, 0.1035400000, 0.1397070000, 0.2307630000, 0.4535930000, 0.9964740000, 2.3190100000", \
                        "0.1374580000, 0.1477350000, 0.1727080000, 0.2455410000, 0.4538690000, 0.9967450000, 2.3187500000", \
                        "0.2781860000, 0.2953530000, 0.3318230000, 0.4029920000, 0.5491300000, 1.0109800000, 2.3194700000", \
                        "0.6165510000, 0.6434850000, 0.7023610000, 0.8190660000, 1.0242700000, 1.3771400000, 2.4097500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0593035000, 0.0695803000, 0.0947845000, 0.1566280000, 0.3084480000, 0.6809780000, 1.5948700000", \
                        "0.0593037000, 0.0695740000, 0.0947750000, 0.1567700000, 0.3086480000, 0.6814390000, 1.5957400000", \
                        "0.0591908000, 0.0695107000, 0.0947671000, 0.1566870000, 0.3086790000, 0.6815010000, 1.5957300000", \
                        "0.0678993000, 0.0768975000, 0.0997912000, 0.1584370000, 0.3085750000, 0.6815010000, 1.5957900000", \
                        "0.1077110000, 0.1187960000, 0.1436950000, 0.1989630000, 0.3287900000, 0.6829240000, 1.5963700000", \
                        "0.2123190000, 0.2293160000, 0.2644630000, 0.3347040000, 0.4757450000, 0.7790750000, 1.6117200000", \
                        "0.4612520000, 0.4884370000, 0.5451100000, 0.6545080000, 0.8523310000, 1.2204000000, 1.9577800000");
                }
            }
            internal_power () {
                related_pin : "C1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0089159360, 0.0098899616, 0.0122326400, 0.0178801280, 0.0316259840, 0.0653477440, 0.1480304000", \
                        "0.0087730080, 0.0097658016, 0.0121486400, 0.0178630080, 0.0316848640, 0.0654288640, 0.1481632000", \
                        "0.0085552320, 0.0095464096, 0.0119434400, 0.0177068480, 0.0316031040, 0.0654119040, 0.1481728000", \
                        "0.0083725120, 0.0093398176, 0.0117011840, 0.0174444480, 0.0313938240, 0.0652855040, 0.1481248000", \
                        "0.0082780800, 0.0092296096, 0.0115509600, 0.0172271680, 0.0311088640, 0.0650429440, 0.1479552000", \
                        "0.0082346240, 0.0091773536, 0.0114855040, 0.0171246080, 0.0309291840, 0.0647379840, 0.1476560000", \
                        "0.0082215360, 0.0091594816, 0.0114554080, 0.0170748480, 0.0308479040, 0.0646064640, 0.1473248000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0021935360, 0.0012738976, -0.0009912480, -0.0065762560, -0.0202790720, -0.0540042400, -0.1366716000", \
                        "0.0021524320, 0.0012382976, -0.0010190880, -0.0065831200, -0.0202922880, -0.0539782240, -0.1366838560", \
                        "0.0020646400, 0.0011556256, -0.0010867520, -0.0066326880, -0.0203197920, -0.0539914240, -0.1366897440", \
                        "0.0019169600, 0.0010126816, -0.0012184160, -0.0067357280, -0.0203845440, -0.0540250080, -0.1367047200", \
                        "0.0017596800, 0.0008499456, -0.0013871840, -0.0069016320, -0.0205163680, -0.0541032160, -0.1367439840", \
                        "0.0016635040, 0.0007462336, -0.0015075040, -0.0070505120, -0.0206876960, -0.0542536480, -0.1368346880", \
                        "0.0016253280, 0.0007031776, -0.0015621600, -0.0071274240, -0.0208059360, -0.0544173600, -0.1369956960");
                }
            }
            timing () {
                related_pin : "C1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0725478000, 0.0842370000, 0.1120470000, 0.1789590000, 0.3416250000, 0.7400340000, 1.7185400000", \
                        "0.0819028000, 0.0936804000, 0.1218660000, 0.1894060000, 0.3527350000, 0.7511750000, 1.7287900000", \
                        "0.1104250000, 0.1221610000, 0.1504740000, 0.2185500000, 0.3826190000, 0.7821710000, 1.7604800000", \
                        "0.1956370000, 0.2070540000, 0.2349020000, 0.3026900000, 0.4671510000, 0.8671180000, 1.8466600000", \
                        "0.4137930000, 0.4329990000, 0.4725020000, 0.5459300000, 0.7094880000, 1.1096000000, 2.0895900000", \
                        "0.9124180000, 0.9503640000, 1.0273600000, 1.1663400000, 1.3940800000, 1.7980300000, 2.7770700000", \
                        "2.0711500000, 2.1504300000, 2.3086400000, 2.5867800000, 3.0286100000, 3.6887300000, 4.7217300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0611006000, 0.0695492000, 0.0897757000, 0.1381860000, 0.2551450000, 0.5404190000, 1.2396800000", \
                        "0.0683946000, 0.0768921000, 0.0972129000, 0.1458630000, 0.2631220000, 0.5489110000, 1.2486700000", \
                        "0.0893552000, 0.0978412000, 0.1182430000, 0.1670370000, 0.2844560000, 0.5703820000, 1.2701900000", \
                        "0.1468950000, 0.1568830000, 0.1787660000, 0.2268350000, 0.3444090000, 0.6304910000, 1.3303700000", \
                        "0.2508610000, 0.2680300000, 0.3052350000, 0.3791440000, 0.5149550000, 0.8002790000, 1.4999900000", \
                        "0.4179510000, 0.4493620000, 0.5166850000, 0.6476600000, 0.8804400000, 1.2698200000, 1.9799500000", \
                        "0.6334730000, 0.6951160000, 0.8254700000, 1.0729000000, 1.4972200000, 2.1780700000, 3.2493700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0733717000, 0.0884348000, 0.1254830000, 0.2165120000, 0.4397710000, 0.9850960000, 2.3134600000", \
                        "0.0733678000, 0.0884311000, 0.1254940000, 0.2165860000, 0.4399500000, 0.9850820000, 2.3139800000", \
                        "0.0733645000, 0.0884513000, 0.1255160000, 0.2166250000, 0.4399900000, 0.9854660000, 2.3142600000", \
                        "0.0791267000, 0.0920147000, 0.1261540000, 0.2166810000, 0.4400460000, 0.9854490000, 2.3140700000", \
                        "0.1374360000, 0.1475310000, 0.1697460000, 0.2371800000, 0.4407220000, 0.9857030000, 2.3140000000", \
                        "0.2856640000, 0.3014580000, 0.3357790000, 0.4045920000, 0.5453770000, 1.0027500000, 2.3147900000", \
                        "0.6544810000, 0.6738000000, 0.7220460000, 0.8299470000, 1.0299000000, 1.3775900000, 2.4055600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0590837000, 0.0694194000, 0.0947098000, 0.1566220000, 0.3084490000, 0.6809810000, 1.5948700000", \
                        "0.0589978000, 0.0693653000, 0.0946886000, 0.1567230000, 0.3086410000, 0.6813570000, 1.5956600000", \
                        "0.0574805000, 0.0679950000, 0.0942329000, 0.1567120000, 0.3086460000, 0.6815110000, 1.5957200000", \
                        "0.0733016000, 0.0818456000, 0.1027470000, 0.1586500000, 0.3085060000, 0.6815010000, 1.5965000000", \
                        "0.1291260000, 0.1413930000, 0.1670030000, 0.2210460000, 0.3406490000, 0.6831410000, 1.5965000000", \
                        "0.2605350000, 0.2797860000, 0.3197120000, 0.3980350000, 0.5442090000, 0.8297740000, 1.6191400000", \
                        "0.5720960000, 0.6050590000, 0.6683170000, 0.7923460000, 1.0119200000, 1.4096200000, 2.1287700000");
                }
            }
        }
    }
}
