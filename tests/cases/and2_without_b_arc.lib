/* Test input written for brinkliberty's tool tests: dr2_refined_8x7_and2.lib with the AND2's B-to-X timing group */
/* taken out, so OpenSTA ends a path at the AND2's B pin in a design mapped onto it. */
/* The inverter's delay tables are 8 by 7 and name del_1_8_7; its power tables are 7 by 8 and name power_7_8. */
library ("and2_without_b_arc") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "pf");
    default_max_transition : 1.5;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_derate_from_library : 1;
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_8_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_7_7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_7_8") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7, 8");
    }
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_2") {
        area : 5.0048;
        cell_leakage_power : 0.0042;
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
            fall_capacitance : 0.001697;
            rise_capacitance : 0.0017;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.15;
            internal_power () {
                related_pin : "A";
                fall_power ("power_7_7") {
                index_1("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
                values("0.00311, 0.003112, 0.003117, 0.003129, 0.003159, 0.003229, 0.003409", \
                    "0.003119, 0.003121, 0.003126, 0.003138, 0.003168, 0.003238, 0.003418", \
                    "0.003146, 0.003148, 0.003153, 0.003165, 0.003195, 0.003265, 0.003445", \
                    "0.003191, 0.003193, 0.003198, 0.00321, 0.00324, 0.00331, 0.00349", \
                    "0.003281, 0.003283, 0.003288, 0.0033, 0.00333, 0.0034, 0.00358", \
                    "0.003551, 0.003553, 0.003558, 0.00357, 0.0036, 0.00367, 0.00385", \
                    "0.004451, 0.004453, 0.004458, 0.00447, 0.0045, 0.00457, 0.00475");
            }
                rise_power ("power_7_7") {
                index_1("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
                values("0.004352, 0.004354, 0.004359, 0.004371, 0.004401, 0.004471, 0.004651", \
                    "0.004363, 0.004365, 0.00437, 0.004382, 0.004412, 0.004482, 0.004662", \
                    "0.004396, 0.004398, 0.004403, 0.004415, 0.004445, 0.004515, 0.004695", \
                    "0.004451, 0.004453, 0.004458, 0.00447, 0.0045, 0.00457, 0.00475", \
                    "0.004561, 0.004563, 0.004568, 0.00458, 0.00461, 0.00468, 0.00486", \
                    "0.004891, 0.004893, 0.004898, 0.00491, 0.00494, 0.00501, 0.00519", \
                    "0.005991, 0.005993, 0.005998, 0.00601, 0.00604, 0.00611, 0.00629");
            }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                index_1("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
                values("0.05269, 0.05563, 0.06293, 0.0804, 0.124, 0.2257, 0.487", \
                    "0.05391, 0.05686, 0.06418, 0.08168, 0.1253, 0.2271, 0.4885", \
                    "0.05755, 0.06052, 0.06788, 0.08545, 0.1292, 0.2311, 0.4927", \
                    "0.06359, 0.06659, 0.074, 0.09163, 0.1355, 0.2375, 0.4994", \
                    "0.07565, 0.0787, 0.08617, 0.1039, 0.1479, 0.2502, 0.5125", \
                    "0.1118, 0.1149, 0.1225, 0.1404, 0.1847, 0.2875, 0.5505", \
                    "0.232, 0.2353, 0.2431, 0.2614, 0.3064, 0.41, 0.6745");
            }
                cell_rise ("del_1_7_7") {
                index_1("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
                values("0.06886, 0.07354, 0.08519, 0.1131, 0.1828, 0.3454, 0.7633", \
                    "0.07038, 0.07507, 0.08674, 0.1147, 0.1844, 0.3471, 0.7651", \
                    "0.07492, 0.07963, 0.09134, 0.1193, 0.1892, 0.352, 0.7702", \
                    "0.08246, 0.0872, 0.09896, 0.127, 0.197, 0.3599, 0.7784", \
                    "0.09752, 0.1023, 0.1141, 0.1423, 0.2124, 0.3756, 0.7945", \
                    "0.1426, 0.1475, 0.1595, 0.1878, 0.2582, 0.4219, 0.8415", \
                    "0.2929, 0.2979, 0.3101, 0.3388, 0.4099, 0.5744, 0.9955");
            }
                fall_transition ("del_1_7_7") {
                index_1("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
                values("0.0237, 0.0295, 0.044, 0.0788, 0.1658, 0.3688, 0.8908", \
                    "0.0245, 0.0303, 0.0448, 0.0796, 0.1666, 0.3696, 0.8916", \
                    "0.0269, 0.0327, 0.0472, 0.082, 0.169, 0.372, 0.894", \
                    "0.0309, 0.0367, 0.0512, 0.086, 0.173, 0.376, 0.898", \
                    "0.0389, 0.0447, 0.0592, 0.094, 0.181, 0.384, 0.906", \
                    "0.0629, 0.0687, 0.0832, 0.118, 0.205, 0.408, 0.93", \
                    "0.1429, 0.1487, 0.1632, 0.198, 0.285, 0.488, 1.01");
            }
                rise_transition ("del_1_7_7") {
                index_1("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
                values("0.03044, 0.03972, 0.06292, 0.1186, 0.2578, 0.5826, 1.418", \
                    "0.03124, 0.04052, 0.06372, 0.1194, 0.2586, 0.5834, 1.419", \
                    "0.03364, 0.04292, 0.06612, 0.1218, 0.261, 0.5858, 1.421", \
                    "0.03764, 0.04692, 0.07012, 0.1258, 0.265, 0.5898, 1.425", \
                    "0.04564, 0.05492, 0.07812, 0.1338, 0.273, 0.5978, 1.433", \
                    "0.06964, 0.07892, 0.1021, 0.1578, 0.297, 0.6218, 1.457", \
                    "0.1496, 0.1589, 0.1821, 0.2378, 0.377, 0.7018, 1.537");
            }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_8") {
        area : 16.2656;
        cell_leakage_power : 0.0069;
        pin ("A") {
            direction : "input";
            capacitance : 0.018;
            fall_capacitance : 0.01796;
            rise_capacitance : 0.018;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.15;
            internal_power () {
                related_pin : "A";
                fall_power ("power_7_8") {
                index_1("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.001, 0.0025, 0.006, 0.015, 0.035, 0.08, 0.2");
                values("0.00241, 0.002411, 0.002414, 0.002421, 0.002439, 0.002479, 0.002569, 0.002809", \
                    "0.002419, 0.00242, 0.002423, 0.00243, 0.002448, 0.002488, 0.002578, 0.002818", \
                    "0.002446, 0.002447, 0.00245, 0.002457, 0.002475, 0.002515, 0.002605, 0.002845", \
                    "0.002491, 0.002492, 0.002495, 0.002502, 0.00252, 0.00256, 0.00265, 0.00289", \
                    "0.002581, 0.002582, 0.002585, 0.002592, 0.00261, 0.00265, 0.00274, 0.00298", \
                    "0.002851, 0.002852, 0.002855, 0.002862, 0.00288, 0.00292, 0.00301, 0.00325", \
                    "0.003751, 0.003752, 0.003755, 0.003762, 0.00378, 0.00382, 0.00391, 0.00415");
            }
                rise_power ("power_7_8") {
                index_1("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.001, 0.0025, 0.006, 0.015, 0.035, 0.08, 0.2");
                values("0.003372, 0.003373, 0.003376, 0.003383, 0.003401, 0.003441, 0.003531, 0.003771", \
                    "0.003383, 0.003384, 0.003387, 0.003394, 0.003412, 0.003452, 0.003542, 0.003782", \
                    "0.003416, 0.003417, 0.00342, 0.003427, 0.003445, 0.003485, 0.003575, 0.003815", \
                    "0.003471, 0.003472, 0.003475, 0.003482, 0.0035, 0.00354, 0.00363, 0.00387", \
                    "0.003581, 0.003582, 0.003585, 0.003592, 0.00361, 0.00365, 0.00374, 0.00398", \
                    "0.003911, 0.003912, 0.003915, 0.003922, 0.00394, 0.00398, 0.00407, 0.00431", \
                    "0.005011, 0.005012, 0.005015, 0.005022, 0.00504, 0.00508, 0.00517, 0.00541");
            }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_8_7") {
                index_1("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1, 1.5");
                index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
                values("0.01243, 0.01283, 0.01381, 0.0161, 0.02177, 0.03489, 0.06847", \
                    "0.01365, 0.01406, 0.01506, 0.01738, 0.0231, 0.03629, 0.07", \
                    "0.01728, 0.01773, 0.01876, 0.02115, 0.02696, 0.0403, 0.07423", \
                    "0.02333, 0.0238, 0.02488, 0.02733, 0.03325, 0.04675, 0.08095", \
                    "0.03538, 0.0359, 0.03705, 0.03959, 0.04566, 0.05939, 0.09396", \
                    "0.0715, 0.0721, 0.07337, 0.07611, 0.08249, 0.09666, 0.132", \
                    "0.1316, 0.1323, 0.1337, 0.1367, 0.1434, 0.1581, 0.1942", \
                    "0.1917, 0.1925, 0.194, 0.1971, 0.2041, 0.2192, 0.256");
            }
                cell_rise ("del_1_8_7") {
                index_1("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1, 1.5");
                index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
                values("0.01614, 0.01677, 0.01829, 0.02192, 0.03092, 0.05181, 0.1054", \
                    "0.01766, 0.0183, 0.01985, 0.0235, 0.03255, 0.05351, 0.1072", \
                    "0.0222, 0.02286, 0.02445, 0.02817, 0.03731, 0.05842, 0.1123", \
                    "0.02974, 0.03043, 0.03207, 0.03585, 0.0451, 0.06637, 0.1205", \
                    "0.0448, 0.04553, 0.04723, 0.05111, 0.06051, 0.08201, 0.1366", \
                    "0.08991, 0.09074, 0.09256, 0.09663, 0.1063, 0.1283, 0.1836", \
                    "0.165, 0.166, 0.1679, 0.1722, 0.1823, 0.2047, 0.2608", \
                    "0.2401, 0.2411, 0.2432, 0.2477, 0.258, 0.2808, 0.3376");
            }
                fall_transition ("del_1_8_7") {
                index_1("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1, 1.5");
                index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
                values("0.00557, 0.00631, 0.00816, 0.0126, 0.0237, 0.0496, 0.1162", \
                    "0.00637, 0.00711, 0.00896, 0.0134, 0.0245, 0.0504, 0.117", \
                    "0.00877, 0.00951, 0.01136, 0.0158, 0.0269, 0.0528, 0.1194", \
                    "0.01277, 0.01351, 0.01536, 0.0198, 0.0309, 0.0568, 0.1234", \
                    "0.02077, 0.02151, 0.02336, 0.0278, 0.0389, 0.0648, 0.1314", \
                    "0.04477, 0.04551, 0.04736, 0.0518, 0.0629, 0.0888, 0.1554", \
                    "0.08477, 0.08551, 0.08736, 0.0918, 0.1029, 0.1288, 0.1954", \
                    "0.1248, 0.1255, 0.1274, 0.1318, 0.1429, 0.1688, 0.2354");
            }
                rise_transition ("del_1_8_7") {
                index_1("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1, 1.5");
                index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
                values("0.006892, 0.008076, 0.01104, 0.01814, 0.0359, 0.07734, 0.1839", \
                    "0.007692, 0.008876, 0.01184, 0.01894, 0.0367, 0.07814, 0.1847", \
                    "0.01009, 0.01128, 0.01424, 0.02134, 0.0391, 0.08054, 0.1871", \
                    "0.01409, 0.01528, 0.01824, 0.02534, 0.0431, 0.08454, 0.1911", \
                    "0.02209, 0.02328, 0.02624, 0.03334, 0.0511, 0.09254, 0.1991", \
                    "0.04609, 0.04728, 0.05024, 0.05734, 0.0751, 0.1165, 0.2231", \
                    "0.08609, 0.08728, 0.09024, 0.09734, 0.1151, 0.1565, 0.2631", \
                    "0.1261, 0.1273, 0.1302, 0.1373, 0.1551, 0.1965, 0.3031");
            }
            }
        }
    }
    cell ("sky130_fd_sc_hd__and2_1") {
        area : 6.256;
        cell_leakage_power : 0.0019;
        pin ("A") {
            direction : "input";
            capacitance : 0.0015;
            fall_capacitance : 0.001497;
            rise_capacitance : 0.0015;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0015;
            fall_capacitance : 0.001497;
            rise_capacitance : 0.0015;
        }
        pin ("X") {
            direction : "output";
            function : "(A&B)";
            max_capacitance : 0.15;
            internal_power () {
                related_pin : "A";
                fall_power ("power_7_7") {
                index_1("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
                values("0.00281, 0.002812, 0.002817, 0.002829, 0.002859, 0.002929, 0.003109", \
                    "0.002819, 0.002821, 0.002826, 0.002838, 0.002868, 0.002938, 0.003118", \
                    "0.002846, 0.002848, 0.002853, 0.002865, 0.002895, 0.002965, 0.003145", \
                    "0.002891, 0.002893, 0.002898, 0.00291, 0.00294, 0.00301, 0.00319", \
                    "0.002981, 0.002983, 0.002988, 0.003, 0.00303, 0.0031, 0.00328", \
                    "0.003251, 0.003253, 0.003258, 0.00327, 0.0033, 0.00337, 0.00355", \
                    "0.004151, 0.004153, 0.004158, 0.00417, 0.0042, 0.00427, 0.00445");
            }
                rise_power ("power_7_7") {
                index_1("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
                values("0.003932, 0.003934, 0.003939, 0.003951, 0.003981, 0.004051, 0.004231", \
                    "0.003943, 0.003945, 0.00395, 0.003962, 0.003992, 0.004062, 0.004242", \
                    "0.003976, 0.003978, 0.003983, 0.003995, 0.004025, 0.004095, 0.004275", \
                    "0.004031, 0.004033, 0.004038, 0.00405, 0.00408, 0.00415, 0.00433", \
                    "0.004141, 0.004143, 0.004148, 0.00416, 0.00419, 0.00426, 0.00444", \
                    "0.004471, 0.004473, 0.004478, 0.00449, 0.00452, 0.00459, 0.00477", \
                    "0.005571, 0.005573, 0.005578, 0.00559, 0.00562, 0.00569, 0.00587");
            }
            }
            internal_power () {
                related_pin : "B";
                fall_power ("power_7_7") {
                index_1("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
                values("0.00281, 0.002812, 0.002817, 0.002829, 0.002859, 0.002929, 0.003109", \
                    "0.002819, 0.002821, 0.002826, 0.002838, 0.002868, 0.002938, 0.003118", \
                    "0.002846, 0.002848, 0.002853, 0.002865, 0.002895, 0.002965, 0.003145", \
                    "0.002891, 0.002893, 0.002898, 0.00291, 0.00294, 0.00301, 0.00319", \
                    "0.002981, 0.002983, 0.002988, 0.003, 0.00303, 0.0031, 0.00328", \
                    "0.003251, 0.003253, 0.003258, 0.00327, 0.0033, 0.00337, 0.00355", \
                    "0.004151, 0.004153, 0.004158, 0.00417, 0.0042, 0.00427, 0.00445");
            }
                rise_power ("power_7_7") {
                index_1("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
                values("0.003932, 0.003934, 0.003939, 0.003951, 0.003981, 0.004051, 0.004231", \
                    "0.003943, 0.003945, 0.00395, 0.003962, 0.003992, 0.004062, 0.004242", \
                    "0.003976, 0.003978, 0.003983, 0.003995, 0.004025, 0.004095, 0.004275", \
                    "0.004031, 0.004033, 0.004038, 0.00405, 0.00408, 0.00415, 0.00433", \
                    "0.004141, 0.004143, 0.004148, 0.00416, 0.00419, 0.00426, 0.00444", \
                    "0.004471, 0.004473, 0.004478, 0.00449, 0.00452, 0.00459, 0.00477", \
                    "0.005571, 0.005573, 0.005578, 0.00559, 0.00562, 0.00569, 0.00587");
            }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                index_1("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
                values("0.09279, 0.09593, 0.1037, 0.1224, 0.169, 0.2777, 0.557", \
                    "0.09401, 0.09716, 0.105, 0.1237, 0.1703, 0.2791, 0.5585", \
                    "0.09765, 0.1008, 0.1087, 0.1274, 0.1742, 0.2831, 0.5627", \
                    "0.1037, 0.1069, 0.1148, 0.1336, 0.1805, 0.2895, 0.5694", \
                    "0.1157, 0.119, 0.127, 0.1459, 0.1929, 0.3022, 0.5825", \
                    "0.1519, 0.1552, 0.1633, 0.1824, 0.2297, 0.3395, 0.6205", \
                    "0.2721, 0.2756, 0.2839, 0.3034, 0.3514, 0.462, 0.7445");
            }
                cell_rise ("del_1_7_7") {
                index_1("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
                values("0.121, 0.126, 0.1385, 0.1683, 0.2428, 0.4166, 0.8633", \
                    "0.1225, 0.1275, 0.14, 0.1699, 0.2444, 0.4183, 0.8651", \
                    "0.1271, 0.1321, 0.1446, 0.1745, 0.2492, 0.4232, 0.8702", \
                    "0.1346, 0.1397, 0.1522, 0.1822, 0.257, 0.4311, 0.8784", \
                    "0.1497, 0.1548, 0.1674, 0.1975, 0.2724, 0.4468, 0.8945", \
                    "0.1948, 0.2, 0.2127, 0.243, 0.3182, 0.4931, 0.9415", \
                    "0.345, 0.3504, 0.3634, 0.394, 0.4699, 0.6456, 1.095");
            }
                fall_transition ("del_1_7_7") {
                index_1("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
                values("0.0399, 0.0461, 0.0616, 0.0988, 0.1918, 0.4088, 0.9668", \
                    "0.0407, 0.0469, 0.0624, 0.0996, 0.1926, 0.4096, 0.9676", \
                    "0.0431, 0.0493, 0.0648, 0.102, 0.195, 0.412, 0.97", \
                    "0.0471, 0.0533, 0.0688, 0.106, 0.199, 0.416, 0.974", \
                    "0.0551, 0.0613, 0.0768, 0.114, 0.207, 0.424, 0.982", \
                    "0.0791, 0.0853, 0.1008, 0.138, 0.231, 0.448, 1.006", \
                    "0.1591, 0.1653, 0.1808, 0.218, 0.311, 0.528, 1.086");
            }
                rise_transition ("del_1_7_7") {
                index_1("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
                values("0.05076, 0.06068, 0.08548, 0.145, 0.2938, 0.641, 1.534", \
                    "0.05156, 0.06148, 0.08628, 0.1458, 0.2946, 0.6418, 1.535", \
                    "0.05396, 0.06388, 0.08868, 0.1482, 0.297, 0.6442, 1.537", \
                    "0.05796, 0.06788, 0.09268, 0.1522, 0.301, 0.6482, 1.541", \
                    "0.06596, 0.07588, 0.1007, 0.1602, 0.309, 0.6562, 1.549", \
                    "0.08996, 0.09988, 0.1247, 0.1842, 0.333, 0.6802, 1.573", \
                    "0.17, 0.1799, 0.2047, 0.2642, 0.413, 0.7602, 1.653");
            }
            }
        }
    }
}
