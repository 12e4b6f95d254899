/* aoi21_1 at tt_025C_1v80: written by tcl/char.tcl from ngspice runs on aoi21_1.rc.spice (aoi21_1); do not edit. */
library ("dulab_aoi21_1__tt_025C_1v80") {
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
    cell ("aoi21_1") {
        leakage_power () {
            value : 2.211829e-04;
            when : "!A1&!A2&!B1";
        }
        leakage_power () {
            value : 2.707796e-03;
            when : "!A1&!A2&B1";
        }
        leakage_power () {
            value : 3.607003e-04;
            when : "!A1&A2&!B1";
        }
        leakage_power () {
            value : 2.707796e-03;
            when : "!A1&A2&B1";
        }
        leakage_power () {
            value : 4.084100e-04;
            when : "A1&!A2&!B1";
        }
        leakage_power () {
            value : 2.707796e-03;
            when : "A1&!A2&B1";
        }
        leakage_power () {
            value : 2.179756e-04;
            when : "A1&A2&!B1";
        }
        leakage_power () {
            value : 2.701989e-03;
            when : "A1&A2&B1";
        }
        area : 6.2560000000;
        cell_footprint : "dulab__aoi21";
        cell_leakage_power : 1.504206e-03;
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
            capacitance : 0.0024778722;
            rise_capacitance : 0.0024895444;
            fall_capacitance : 0.0024662000;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0034763580, -0.0034612560, -0.0034568460, -0.0034549020, -0.0034542540, -0.0034538580, -0.0034536780");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0034322400, 0.0034399080, 0.0034454520, 0.0034482960, 0.0034498980, 0.0034505280, 0.0034509240");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0025997500;
            rise_capacitance : 0.0026006500;
            fall_capacitance : 0.0025988500;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0029798820, -0.0029602080, -0.0029520900, -0.0029444040, -0.0029332080, -0.0029151180, -0.0028900080");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0039952800, 0.0040114080, 0.0040166820, 0.0040187160, 0.0040194180, 0.0040187520, 0.0040176180");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0027407111;
            rise_capacitance : 0.0027406111;
            fall_capacitance : 0.0027408111;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0015195240, -0.0015232158, -0.0015251652, -0.0015259914, -0.0015263010, -0.0015264054, -0.0015264018");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0015322608, 0.0015302448, 0.0015279894, 0.0015275340, 0.0015275142, 0.0015273018, 0.0015273450");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 & A2) | B1)";
            max_capacitance : 0.0603305749;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0150774480, 0.0161475282, 0.0185979564, 0.0242042670, 0.0370621620, 0.0666079200, 0.1345447260", \
                        "0.0149691240, 0.0160488882, 0.0185158764, 0.0241515270, 0.0370519020, 0.0666277200, 0.1345915260", \
                        "0.0148417920, 0.0159226002, 0.0183985164, 0.0240577470, 0.0369896220, 0.0665991000, 0.1345609260", \
                        "0.0147478140, 0.0158218002, 0.0182878164, 0.0239432670, 0.0368942220, 0.0665488800, 0.1345753260", \
                        "0.0146987820, 0.0157669722, 0.0182213964, 0.0238552470, 0.0367855020, 0.0664545600, 0.1345285260", \
                        "0.0147211020, 0.0157820202, 0.0182228364, 0.0238332870, 0.0367273620, 0.0663586200, 0.1344385260", \
                        "0.0151585740, 0.0161880282, 0.0185720364, 0.0240991470, 0.0368922420, 0.0664144200, 0.1344043260");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0011950020, 0.0001445382, -0.0022781016, -0.0078449310, -0.0206774280, -0.0501896160, -0.1180851120", \
                        "0.0010961280, 0.0000496782, -0.0023611176, -0.0079182090, -0.0207182880, -0.0501946020, -0.1181029680", \
                        "0.0009752382, -0.0000641556, -0.0024646176, -0.0080080290, -0.0207980100, -0.0502725060, -0.1181410020", \
                        "0.0008162316, -0.0002141712, -0.0025978068, -0.0081153540, -0.0208768680, -0.0503301240, -0.1181905200", \
                        "0.0006747858, -0.0003575826, -0.0027386604, -0.0082409022, -0.0209719188, -0.0503927640, -0.1182313440", \
                        "0.0006982560, -0.0003483792, -0.0027546354, -0.0082894914, -0.0210390264, -0.0504499932, -0.1182676320", \
                        "0.0012781800, 0.0001981782, -0.0022730976, -0.0079158690, -0.0208053000, -0.0503367120, -0.1182180420");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1015370000, 0.1129330000, 0.1387430000, 0.1972510000, 0.3306320000, 0.6359500000, 1.3376900000", \
                        "0.1065510000, 0.1180290000, 0.1440140000, 0.2027790000, 0.3364380000, 0.6420870000, 1.3436800000", \
                        "0.1189660000, 0.1304620000, 0.1565270000, 0.2155270000, 0.3495570000, 0.6556610000, 1.3577500000", \
                        "0.1464730000, 0.1579060000, 0.1838780000, 0.2428550000, 0.3771010000, 0.6837020000, 1.3865200000", \
                        "0.2034680000, 0.2163110000, 0.2440390000, 0.3030760000, 0.4372040000, 0.7439860000, 1.4472700000", \
                        "0.3039580000, 0.3213570000, 0.3577390000, 0.4306740000, 0.5740640000, 0.8811850000, 1.5848400000", \
                        "0.4718140000, 0.4984590000, 0.5533880000, 0.6584570000, 0.8482810000, 1.1945400000, 1.9012500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0372640000, 0.0416791000, 0.0513299000, 0.0722786000, 0.1184690000, 0.2224800000, 0.4603820000", \
                        "0.0415634000, 0.0459813000, 0.0556348000, 0.0766167000, 0.1228730000, 0.2269670000, 0.4644240000", \
                        "0.0507421000, 0.0550836000, 0.0646862000, 0.0856952000, 0.1320280000, 0.2363430000, 0.4743700000", \
                        "0.0683025000, 0.0734294000, 0.0841981000, 0.1061860000, 0.1526610000, 0.2571610000, 0.4954270000", \
                        "0.0933881000, 0.1006910000, 0.1156290000, 0.1443260000, 0.1981670000, 0.3047630000, 0.5435180000", \
                        "0.1179800000, 0.1293820000, 0.1526150000, 0.1965510000, 0.2736070000, 0.4056700000, 0.6532530000", \
                        "0.1188940000, 0.1370150000, 0.1741340000, 0.2442500000, 0.3658390000, 0.5629310000, 0.8802260000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0830554000, 0.0982184000, 0.1330450000, 0.2129780000, 0.3964910000, 0.8181290000, 1.7875600000", \
                        "0.0830627000, 0.0982204000, 0.1330470000, 0.2129770000, 0.3964910000, 0.8181270000, 1.7875600000", \
                        "0.0830800000, 0.0982384000, 0.1330580000, 0.2129800000, 0.3964960000, 0.8181320000, 1.7875600000", \
                        "0.0836672000, 0.0985591000, 0.1331510000, 0.2129940000, 0.3965060000, 0.8181310000, 1.7875700000", \
                        "0.0976723000, 0.1107670000, 0.1419340000, 0.2167140000, 0.3965180000, 0.8181330000, 1.7875700000", \
                        "0.1388320000, 0.1531000000, 0.1845970000, 0.2533940000, 0.4149940000, 0.8194310000, 1.7875800000", \
                        "0.2243060000, 0.2422130000, 0.2801400000, 0.3575390000, 0.5169460000, 0.8759020000, 1.7935200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0311654000, 0.0361391000, 0.0475240000, 0.0736139000, 0.1338300000, 0.2730030000, 0.5937150000", \
                        "0.0309642000, 0.0359917000, 0.0474384000, 0.0735791000, 0.1338340000, 0.2730020000, 0.5937040000", \
                        "0.0314016000, 0.0362128000, 0.0473921000, 0.0734446000, 0.1338270000, 0.2730050000, 0.5937170000", \
                        "0.0384015000, 0.0428731000, 0.0528334000, 0.0765231000, 0.1344080000, 0.2730090000, 0.5937200000", \
                        "0.0569342000, 0.0620968000, 0.0732263000, 0.0967465000, 0.1480190000, 0.2766890000, 0.5937330000", \
                        "0.0938040000, 0.1010590000, 0.1160060000, 0.1452330000, 0.2014700000, 0.3174340000, 0.6056590000", \
                        "0.1619210000, 0.1729830000, 0.1954400000, 0.2377070000, 0.3123700000, 0.4454340000, 0.7101610000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0122995620, 0.0134293662, 0.0159587964, 0.0216365670, 0.0345317220, 0.0640922400, 0.1320391260", \
                        "0.0120922920, 0.0132313662, 0.0157949964, 0.0215411670, 0.0345198420, 0.0641374200, 0.1321129260", \
                        "0.0118782540, 0.0129983202, 0.0155507364, 0.0213285870, 0.0343817820, 0.0640744200, 0.1320751260", \
                        "0.0117355680, 0.0128300562, 0.0153377964, 0.0210737070, 0.0341494020, 0.0639311400, 0.1320391260", \
                        "0.0116586000, 0.0127379322, 0.0152132364, 0.0208868670, 0.0338947020, 0.0636879600, 0.1318897260", \
                        "0.0116793540, 0.0127421622, 0.0151887564, 0.0208137870, 0.0337400820, 0.0634420800, 0.1316449260", \
                        "0.0122038920, 0.0132112422, 0.0155683764, 0.0210753270, 0.0338646420, 0.0634068000, 0.1314595260");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0012286080, 0.0001833102, -0.0022321296, -0.0077929110, -0.0206263440, -0.0501397200, -0.1180307160", \
                        "0.0011343240, 0.0000927702, -0.0023110956, -0.0078611310, -0.0206561880, -0.0501296580, -0.1180420200", \
                        "0.0009675342, -0.0000632718, -0.0024476256, -0.0079724970, -0.0207464040, -0.0502097040, -0.1180719360", \
                        "0.0007596324, -0.0002626146, -0.0026286138, -0.0081187848, -0.0208514160, -0.0502831440, -0.1181298960", \
                        "0.0006322374, -0.0004006458, -0.0027783144, -0.0082673082, -0.0209722788, -0.0503637840, -0.1181808900", \
                        "0.0008334648, -0.0002294838, -0.0026636742, -0.0082335582, -0.0210062502, -0.0504161100, -0.1182201300", \
                        "0.0018601380, 0.0007489602, -0.0017828676, -0.0075264030, -0.0205419780, -0.0501789960, -0.1181155500");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0771404000, 0.0883975000, 0.1134380000, 0.1693930000, 0.2961410000, 0.5860660000, 1.2524900000", \
                        "0.0813675000, 0.0927005000, 0.1180430000, 0.1745930000, 0.3020250000, 0.5925660000, 1.2588900000", \
                        "0.0932034000, 0.1043610000, 0.1295930000, 0.1864260000, 0.3145870000, 0.6059330000, 1.2729900000", \
                        "0.1207960000, 0.1317900000, 0.1566210000, 0.2130590000, 0.3414330000, 0.6336430000, 1.3018000000", \
                        "0.1729240000, 0.1868140000, 0.2157540000, 0.2739430000, 0.4017870000, 0.6941360000, 1.3631600000", \
                        "0.2600570000, 0.2806920000, 0.3215930000, 0.3982460000, 0.5410740000, 0.8337090000, 1.5030800000", \
                        "0.4028420000, 0.4350980000, 0.4988070000, 0.6143650000, 0.8110930000, 1.1526300000, 1.8266600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0324371000, 0.0368804000, 0.0465586000, 0.0675306000, 0.1137170000, 0.2177350000, 0.4555860000", \
                        "0.0367268000, 0.0411690000, 0.0508574000, 0.0718654000, 0.1181230000, 0.2222420000, 0.4597610000", \
                        "0.0474539000, 0.0516509000, 0.0611659000, 0.0821576000, 0.1284900000, 0.2327550000, 0.4706110000", \
                        "0.0675436000, 0.0732568000, 0.0848257000, 0.1066960000, 0.1528000000, 0.2571310000, 0.4952160000", \
                        "0.0915851000, 0.1001850000, 0.1176870000, 0.1507150000, 0.2086070000, 0.3138380000, 0.5518220000", \
                        "0.1122380000, 0.1253540000, 0.1521330000, 0.2028980000, 0.2916570000, 0.4374110000, 0.6832120000", \
                        "0.1063490000, 0.1262780000, 0.1672800000, 0.2455170000, 0.3829660000, 0.6077170000, 0.9602860000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0610415000, 0.0753330000, 0.1082460000, 0.1839170000, 0.3577230000, 0.7573070000, 1.6764300000", \
                        "0.0610777000, 0.0753536000, 0.1082530000, 0.1839140000, 0.3577280000, 0.7573050000, 1.6764300000", \
                        "0.0611702000, 0.0754020000, 0.1082730000, 0.1839190000, 0.3577270000, 0.7573080000, 1.6764300000", \
                        "0.0636101000, 0.0768996000, 0.1086890000, 0.1839500000, 0.3577280000, 0.7573080000, 1.6764300000", \
                        "0.0825475000, 0.0948335000, 0.1220030000, 0.1901050000, 0.3579050000, 0.7573130000, 1.6764400000", \
                        "0.1264030000, 0.1399750000, 0.1696850000, 0.2339620000, 0.3814380000, 0.7596650000, 1.6764400000", \
                        "0.2125560000, 0.2301800000, 0.2674270000, 0.3423360000, 0.4929740000, 0.8249150000, 1.6847000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0314067000, 0.0363469000, 0.0476659000, 0.0736824000, 0.1338540000, 0.2730040000, 0.5937000000", \
                        "0.0308163000, 0.0359504000, 0.0474546000, 0.0736110000, 0.1338410000, 0.2730030000, 0.5937150000", \
                        "0.0315871000, 0.0361957000, 0.0471064000, 0.0732869000, 0.1338210000, 0.2730060000, 0.5936960000", \
                        "0.0432181000, 0.0478866000, 0.0572115000, 0.0787728000, 0.1343960000, 0.2730080000, 0.5937190000", \
                        "0.0664278000, 0.0728424000, 0.0857287000, 0.1105050000, 0.1577690000, 0.2784160000, 0.5937360000", \
                        "0.1082800000, 0.1180180000, 0.1373140000, 0.1726550000, 0.2344840000, 0.3441220000, 0.6119730000", \
                        "0.1805630000, 0.1961450000, 0.2266540000, 0.2814260000, 0.3727980000, 0.5216920000, 0.7755300000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0128227500, 0.0139314402, 0.0164440764, 0.0221182470, 0.0350234820, 0.0645953400, 0.1325233260", \
                        "0.0126104580, 0.0137210202, 0.0162451764, 0.0219634470, 0.0349369020, 0.0645469200, 0.1324531260", \
                        "0.0123969420, 0.0134951022, 0.0160077564, 0.0217370070, 0.0347637420, 0.0644580000, 0.1324567260", \
                        "0.0122704380, 0.0133486002, 0.0158263164, 0.0215120070, 0.0345281220, 0.0642823200, 0.1323901260", \
                        "0.0123116400, 0.0133687422, 0.0158050764, 0.0214214670, 0.0343517220, 0.0640636200, 0.1322263260", \
                        "0.0126871380, 0.0137189862, 0.0161054964, 0.0216317070, 0.0344267820, 0.0639833400, 0.1320553260", \
                        "0.0138648420, 0.0148550382, 0.0171620964, 0.0225520470, 0.0351356220, 0.0644068800, 0.1321849260");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0014485482, -0.0024443946, -0.0048024054, -0.0103212864, -0.0231123348, -0.0526122108, -0.1204898490", \
                        "-0.0015614748, -0.0025324524, -0.0048432672, -0.0103143096, -0.0230719248, -0.0525561426, -0.1204744230", \
                        "-0.0017571114, -0.0027143298, -0.0049877334, -0.0103890114, -0.0230827824, -0.0525227040, -0.1204099452", \
                        "-0.0019900170, -0.0029614320, -0.0052294410, -0.0105830064, -0.0231936066, -0.0525637278, -0.1204055946", \
                        "-0.0020855700, -0.0031027950, -0.0054379656, -0.0108317898, -0.0234029376, -0.0526885812, -0.1204632954", \
                        "-0.0017644500, -0.0028458576, -0.0052990812, -0.0108601452, -0.0235589166, -0.0528499170, -0.1205637624", \
                        "-0.0004721670, -0.0016373952, -0.0042549014, -0.0100921212, -0.0231516162, -0.0527386608, -0.1205682948");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0817662000, 0.0935222000, 0.1198960000, 0.1790070000, 0.3127160000, 0.6180870000, 1.3197000000", \
                        "0.0850953000, 0.0968663000, 0.1233900000, 0.1829200000, 0.3172370000, 0.6232000000, 1.3246600000", \
                        "0.0957140000, 0.1073610000, 0.1337510000, 0.1933740000, 0.3282270000, 0.6350010000, 1.3372800000", \
                        "0.1239990000, 0.1354000000, 0.1614100000, 0.2205710000, 0.3552890000, 0.6626260000, 1.3659000000", \
                        "0.1878510000, 0.2015300000, 0.2296440000, 0.2876780000, 0.4213850000, 0.7281950000, 1.4319500000", \
                        "0.2920110000, 0.3127080000, 0.3551660000, 0.4358630000, 0.5790650000, 0.8838250000, 1.5863500000", \
                        "0.4641120000, 0.4947250000, 0.5582050000, 0.6802960000, 0.8953300000, 1.2501100000, 1.9483000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0173742000, 0.0198616000, 0.0253445000, 0.0376054000, 0.0654115000, 0.1290600000, 0.2757380000", \
                        "0.0222625000, 0.0247482000, 0.0302976000, 0.0426652000, 0.0706154000, 0.1344110000, 0.2806940000", \
                        "0.0310255000, 0.0345864000, 0.0414315000, 0.0540768000, 0.0821262000, 0.1461090000, 0.2928060000", \
                        "0.0412260000, 0.0468856000, 0.0577934000, 0.0769701000, 0.1085460000, 0.1725480000, 0.3194680000", \
                        "0.0496567000, 0.0586693000, 0.0760825000, 0.1066780000, 0.1563760000, 0.2337580000, 0.3804580000", \
                        "0.0463251000, 0.0606429000, 0.0882687000, 0.1370030000, 0.2160910000, 0.3377560000, 0.5215740000", \
                        "0.0036905500, 0.0261702000, 0.0698196000, 0.1471720000, 0.2729770000, 0.4661690000, 0.7545860000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0829594000, 0.0981654000, 0.1330320000, 0.2129820000, 0.3964920000, 0.8181250000, 1.7875600000", \
                        "0.0829021000, 0.0981314000, 0.1330250000, 0.2129810000, 0.3964940000, 0.8181270000, 1.7875600000", \
                        "0.0826196000, 0.0979763000, 0.1329850000, 0.2129810000, 0.3964910000, 0.8181260000, 1.7875600000", \
                        "0.0837504000, 0.0980778000, 0.1321050000, 0.2129160000, 0.3964880000, 0.8181230000, 1.7875600000", \
                        "0.1098110000, 0.1210450000, 0.1487440000, 0.2185290000, 0.3963030000, 0.8181230000, 1.7875600000", \
                        "0.1607470000, 0.1780220000, 0.2130800000, 0.2795530000, 0.4255580000, 0.8186420000, 1.7875700000", \
                        "0.2465070000, 0.2723610000, 0.3238790000, 0.4184920000, 0.5829140000, 0.9069270000, 1.7921000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0157997000, 0.0191971000, 0.0267160000, 0.0432764000, 0.0804910000, 0.1656740000, 0.3614220000", \
                        "0.0163002000, 0.0194008000, 0.0266539000, 0.0432604000, 0.0805057000, 0.1656530000, 0.3614270000", \
                        "0.0232609000, 0.0251111000, 0.0304911000, 0.0445973000, 0.0804700000, 0.1656770000, 0.3614120000", \
                        "0.0388937000, 0.0414751000, 0.0471242000, 0.0585996000, 0.0869816000, 0.1658440000, 0.3614610000", \
                        "0.0669681000, 0.0705500000, 0.0783022000, 0.0940539000, 0.1235660000, 0.1853440000, 0.3625050000", \
                        "0.1166770000, 0.1219980000, 0.1335570000, 0.1566800000, 0.1989560000, 0.2718630000, 0.4123340000", \
                        "0.2060750000, 0.2141450000, 0.2317820000, 0.2671400000, 0.3311340000, 0.4382220000, 0.6127830000");
                }
            }
        }
    }
}
