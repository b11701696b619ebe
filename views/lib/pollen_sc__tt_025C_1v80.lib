library ("pollen_sc__tt_025C_1v80") {
    /* pollen_sc, characterized by pollen-audit (ngspice on the Magic R+C extraction). Generated: do not edit. */
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_max_transition : 1.5;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1;
        temperature : 25;
        tree_type : "balanced_tree";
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
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_derate_from_library : 1;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;

    cell ("pollen_sc__buf_4") {
        leakage_power () {
            value : 0.5214;
            when : "A";
        }
        leakage_power () {
            value : 2.034;
            when : "!A";
        }
        area : 12.79;
        cell_leakage_power : 1.278;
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
            capacitance : 0.002728;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.002728;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002729;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001612, 0.005196, 0.01675, 0.054, 0.1741, 0.5612");
                    values("0.03042, 0.02861, 0.02299, 0.005081, -0.05411, -0.248, -0.8748", \
                        "0.03029, 0.0285, 0.02287, 0.004953, -0.05424, -0.2481, -0.8749", \
                        "0.03026, 0.02836, 0.02275, 0.004773, -0.05444, -0.2483, -0.875", \
                        "0.03041, 0.02856, 0.02275, 0.004334, -0.05483, -0.2485, -0.8752", \
                        "0.03148, 0.02939, 0.02341, 0.004644, -0.05427, -0.248, -0.8746", \
                        "0.03429, 0.0326, 0.02656, 0.007525, -0.05174, -0.2469, -0.8733", \
                        "0.04321, 0.04, 0.0345, 0.01436, -0.0473, -0.2377, -0.8669");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001612, 0.005196, 0.01675, 0.054, 0.1741, 0.5612");
                    values("0.02474, 0.0266, 0.03264, 0.0521, 0.1136, 0.309, 0.9364", \
                        "0.02464, 0.02651, 0.03255, 0.052, 0.1135, 0.3089, 0.9363", \
                        "0.02457, 0.02646, 0.03242, 0.05183, 0.1133, 0.3087, 0.9362", \
                        "0.02405, 0.02587, 0.03113, 0.05099, 0.1123, 0.3078, 0.9354", \
                        "0.02606, 0.02699, 0.03377, 0.05235, 0.1138, 0.3094, 0.9371", \
                        "0.02809, 0.02916, 0.03734, 0.05261, 0.1285, 0.2994, 0.928", \
                        "0.0372, 0.03887, 0.04456, 0.06698, 0.1147, 0.2966, 0.9255");
                }
            }
            max_capacitance : 0.5612;
            max_transition : 1.338;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001612, 0.005196, 0.01675, 0.054, 0.1741, 0.5612");
                    values("0.0996, 0.1025, 0.1106, 0.13, 0.1737, 0.2858, 0.63", \
                        "0.1042, 0.1071, 0.1152, 0.1346, 0.1783, 0.2904, 0.6346", \
                        "0.1154, 0.1183, 0.1264, 0.1458, 0.1895, 0.3016, 0.6458", \
                        "0.1429, 0.1459, 0.1539, 0.173, 0.2168, 0.3289, 0.6731", \
                        "0.1985, 0.2021, 0.2099, 0.2308, 0.2763, 0.389, 0.733", \
                        "0.2819, 0.2848, 0.2951, 0.3182, 0.3709, 0.4931, 0.8359", \
                        "0.3907, 0.3968, 0.4119, 0.4433, 0.5022, 0.6591, 0.9983");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001612, 0.005196, 0.01675, 0.054, 0.1741, 0.5612");
                    values("0.07142, 0.07442, 0.08279, 0.1048, 0.1656, 0.3537, 0.9577", \
                        "0.07616, 0.07916, 0.08754, 0.1095, 0.1703, 0.3585, 0.9624", \
                        "0.08744, 0.09037, 0.09879, 0.1207, 0.1814, 0.3696, 0.9736", \
                        "0.1128, 0.1161, 0.1243, 0.1463, 0.2067, 0.3947, 0.9987", \
                        "0.1544, 0.1578, 0.1675, 0.1914, 0.2527, 0.4402, 1.044", \
                        "0.2033, 0.21, 0.2197, 0.2488, 0.3221, 0.5028, 1.104", \
                        "0.2574, 0.2609, 0.2833, 0.3163, 0.3978, 0.6125, 1.2");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001612, 0.005196, 0.01675, 0.054, 0.1741, 0.5612");
                    values("0.02275, 0.0247, 0.03032, 0.04524, 0.08733, 0.2237, 0.6831", \
                        "0.02295, 0.02485, 0.03045, 0.04534, 0.08739, 0.2237, 0.6831", \
                        "0.02344, 0.02579, 0.03115, 0.04597, 0.08753, 0.2238, 0.6831", \
                        "0.02482, 0.02718, 0.03369, 0.04785, 0.08884, 0.2243, 0.6832", \
                        "0.03267, 0.03319, 0.03825, 0.05345, 0.09682, 0.2273, 0.6833", \
                        "0.05086, 0.05008, 0.05673, 0.08108, 0.1248, 0.2346, 0.6876", \
                        "0.08606, 0.07434, 0.09186, 0.1144, 0.1562, 0.3537, 0.6972");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001612, 0.005196, 0.01675, 0.054, 0.1741, 0.5612");
                    values("0.02181, 0.0244, 0.03237, 0.05764, 0.1423, 0.424, 1.336", \
                        "0.02209, 0.02459, 0.0325, 0.05771, 0.1423, 0.424, 1.336", \
                        "0.0231, 0.02562, 0.03319, 0.05798, 0.1424, 0.424, 1.336", \
                        "0.024, 0.02749, 0.03644, 0.05992, 0.143, 0.424, 1.336", \
                        "0.03388, 0.03791, 0.04586, 0.06866, 0.1486, 0.4246, 1.336", \
                        "0.05286, 0.05261, 0.06262, 0.09047, 0.1782, 0.4296, 1.336", \
                        "0.08873, 0.06997, 0.1012, 0.1212, 0.2057, 0.5016, 1.338");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("pollen_sc__decap_4") {
        leakage_power () {
            value : 0.000000676;
        }
        area : 6.394;
        cell_leakage_power : 0.000000676;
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
    }

    cell ("pollen_sc__fill_1") {
        leakage_power () {
            value : 0;
        }
        area : 1.598;
        cell_leakage_power : 0;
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
    }

    cell ("pollen_sc__fill_2") {
        leakage_power () {
            value : 0;
        }
        area : 3.197;
        cell_leakage_power : 0;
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
    }

    cell ("pollen_sc__inv_1") {
        leakage_power () {
            value : 0.5076;
            when : "A";
        }
        leakage_power () {
            value : 0.003445;
            when : "!A";
        }
        area : 4.795;
        cell_leakage_power : 0.2555;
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
            capacitance : 0.002867;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.002865;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00287;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001335, 0.003565, 0.009521, 0.02542, 0.06789, 0.1813");
                    values("-0.001731, -0.002987, -0.00648, -0.01604, -0.04175, -0.1105, -0.2942", \
                        "-0.001968, -0.003192, -0.006634, -0.01613, -0.04179, -0.1106, -0.2943", \
                        "-0.00214, -0.003443, -0.006886, -0.01629, -0.04188, -0.1106, -0.2943", \
                        "-0.002279, -0.003534, -0.006995, -0.01647, -0.04198, -0.1106, -0.2943", \
                        "-0.001839, -0.003281, -0.006966, -0.01655, -0.0421, -0.1107, -0.2943", \
                        "0.0003019, -0.0014, -0.005614, -0.0159, -0.04188, -0.1106, -0.2943", \
                        "0.006248, 0.004224, -0.0007105, -0.01237, -0.04007, -0.1098, -0.2938");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001335, 0.003565, 0.009521, 0.02542, 0.06789, 0.1813");
                    values("0.009178, 0.01066, 0.01446, 0.02427, 0.05012, 0.119, 0.3027", \
                        "0.008947, 0.01041, 0.01422, 0.02411, 0.05003, 0.1189, 0.3027", \
                        "0.008872, 0.01026, 0.01399, 0.02386, 0.04986, 0.1188, 0.3026", \
                        "0.009143, 0.01045, 0.01404, 0.02366, 0.04963, 0.1186, 0.3025", \
                        "0.009994, 0.01126, 0.0148, 0.02407, 0.04956, 0.1185, 0.3023", \
                        "0.01237, 0.01349, 0.01669, 0.02586, 0.05078, 0.1186, 0.3021", \
                        "0.01871, 0.01963, 0.02232, 0.03069, 0.05486, 0.1217, 0.3028");
                }
            }
            max_capacitance : 0.1813;
            max_transition : 1.689;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001335, 0.003565, 0.009521, 0.02542, 0.06789, 0.1813");
                    values("0.0165, 0.01964, 0.02765, 0.04842, 0.1033, 0.2497, 0.6406", \
                        "0.02103, 0.02418, 0.03227, 0.05317, 0.1082, 0.2546, 0.6455", \
                        "0.02857, 0.03343, 0.04327, 0.06431, 0.1194, 0.2659, 0.6568", \
                        "0.03756, 0.04487, 0.0606, 0.08934, 0.1456, 0.292, 0.6829", \
                        "0.04705, 0.05818, 0.08204, 0.1264, 0.2039, 0.3526, 0.7432", \
                        "0.05237, 0.06885, 0.1042, 0.1725, 0.2932, 0.4898, 0.8832", \
                        "0.04181, 0.06626, 0.1189, 0.2212, 0.4026, 0.709, 1.207");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001335, 0.003565, 0.009521, 0.02542, 0.06789, 0.1813");
                    values("0.02354, 0.02906, 0.04316, 0.07952, 0.1753, 0.4302, 1.111", \
                        "0.02803, 0.03342, 0.04749, 0.08405, 0.18, 0.4351, 1.116", \
                        "0.0389, 0.045, 0.05872, 0.09509, 0.1912, 0.4465, 1.127", \
                        "0.05413, 0.06363, 0.08381, 0.1222, 0.2177, 0.473, 1.154", \
                        "0.07528, 0.08936, 0.12, 0.178, 0.281, 0.535, 1.215", \
                        "0.1063, 0.126, 0.1702, 0.2578, 0.4123, 0.6815, 1.359", \
                        "0.1563, 0.1829, 0.2434, 0.3685, 0.6029, 0.9969, 1.698");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001335, 0.003565, 0.009521, 0.02542, 0.06789, 0.1813");
                    values("0.01055, 0.01436, 0.0246, 0.05194, 0.1249, 0.3199, 0.8404", \
                        "0.01173, 0.01482, 0.02473, 0.052, 0.1249, 0.3199, 0.8404", \
                        "0.0194, 0.02128, 0.02874, 0.05264, 0.1251, 0.3199, 0.8404", \
                        "0.03254, 0.03686, 0.04603, 0.06493, 0.1273, 0.3202, 0.8405", \
                        "0.05239, 0.05896, 0.07394, 0.102, 0.1556, 0.3249, 0.8408", \
                        "0.09072, 0.09989, 0.1211, 0.1651, 0.2428, 0.3878, 0.8488", \
                        "0.1701, 0.1835, 0.2173, 0.2765, 0.3907, 0.595, 0.9791");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001335, 0.003565, 0.009521, 0.02542, 0.06789, 0.1813");
                    values("0.02056, 0.02804, 0.04806, 0.1016, 0.2444, 0.6258, 1.645", \
                        "0.0206, 0.02812, 0.04809, 0.1016, 0.2444, 0.6258, 1.645", \
                        "0.0277, 0.03297, 0.04983, 0.1016, 0.2444, 0.6258, 1.645", \
                        "0.04416, 0.05085, 0.06567, 0.1079, 0.2446, 0.626, 1.645", \
                        "0.07023, 0.08116, 0.1036, 0.145, 0.2586, 0.6265, 1.645", \
                        "0.1133, 0.1277, 0.1603, 0.2292, 0.3412, 0.6518, 1.645", \
                        "0.1897, 0.2094, 0.2616, 0.3593, 0.5369, 0.8336, 1.689");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("pollen_sc__inv_4") {
        leakage_power () {
            value : 2.031;
            when : "A";
        }
        leakage_power () {
            value : 0.01376;
            when : "!A";
        }
        area : 9.59;
        cell_leakage_power : 1.022;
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
            capacitance : 0.01061;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0106;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.01061;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001613, 0.005202, 0.01678, 0.05412, 0.1746, 0.5631");
                    values("-0.007824, -0.00933, -0.0145, -0.03251, -0.09257, -0.2876, -0.9168", \
                        "-0.00869, -0.01024, -0.01533, -0.03307, -0.09279, -0.2876, -0.9168", \
                        "-0.009039, -0.01068, -0.01617, -0.03396, -0.09329, -0.2878, -0.9169", \
                        "-0.008668, -0.01073, -0.01647, -0.03446, -0.09391, -0.2881, -0.917", \
                        "-0.006368, -0.008251, -0.01474, -0.03394, -0.09413, -0.2884, -0.9171", \
                        "0.003099, 0.0005632, -0.006542, -0.02859, -0.09141, -0.2877, -0.917", \
                        "0.02825, 0.02535, 0.01636, -0.009863, -0.08024, -0.2816, -0.9147");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001613, 0.005202, 0.01678, 0.05412, 0.1746, 0.5631");
                    values("0.02853, 0.03066, 0.03725, 0.05708, 0.1183, 0.3139, 0.9433", \
                        "0.02808, 0.03009, 0.03643, 0.05626, 0.1179, 0.3137, 0.9433", \
                        "0.02833, 0.03009, 0.03596, 0.05543, 0.1171, 0.3132, 0.943", \
                        "0.02953, 0.03166, 0.03774, 0.05534, 0.1163, 0.3125, 0.9426", \
                        "0.03367, 0.03508, 0.0405, 0.05949, 0.1168, 0.312, 0.9419", \
                        "0.04409, 0.04544, 0.04961, 0.06608, 0.1276, 0.3131, 0.9416", \
                        "0.06978, 0.07066, 0.07383, 0.08923, 0.1406, 0.335, 0.9447");
                }
            }
            max_capacitance : 0.5631;
            max_transition : 1.415;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001613, 0.005202, 0.01678, 0.05412, 0.1746, 0.5631");
                    values("0.01534, 0.01656, 0.02019, 0.03099, 0.06449, 0.1716, 0.5164", \
                        "0.01948, 0.02077, 0.02451, 0.03544, 0.06907, 0.1762, 0.521", \
                        "0.02526, 0.02718, 0.03312, 0.04637, 0.08013, 0.1873, 0.5322", \
                        "0.03155, 0.03416, 0.04291, 0.06399, 0.1062, 0.2134, 0.5582", \
                        "0.03651, 0.04109, 0.05501, 0.08602, 0.1507, 0.2741, 0.6185", \
                        "0.03545, 0.04294, 0.06252, 0.1106, 0.2061, 0.3932, 0.7585", \
                        "0.01626, 0.02679, 0.05574, 0.1254, 0.2724, 0.5548, 1.069");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001613, 0.005202, 0.01678, 0.05412, 0.1746, 0.5631");
                    values("0.01991, 0.02201, 0.02843, 0.04762, 0.1067, 0.2949, 0.9008", \
                        "0.02447, 0.02652, 0.03261, 0.05173, 0.111, 0.2995, 0.9055", \
                        "0.03337, 0.03609, 0.04381, 0.06281, 0.1219, 0.3106, 0.9168", \
                        "0.04467, 0.04881, 0.06059, 0.08794, 0.1485, 0.3368, 0.9432", \
                        "0.06071, 0.06659, 0.08397, 0.1253, 0.2097, 0.3987, 1.004", \
                        "0.08565, 0.09417, 0.1178, 0.1766, 0.3046, 0.5453, 1.148", \
                        "0.1301, 0.1401, 0.1721, 0.2528, 0.438, 0.8009, 1.485");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001613, 0.005202, 0.01678, 0.05412, 0.1746, 0.5631");
                    values("0.006967, 0.008293, 0.01257, 0.0265, 0.07132, 0.2155, 0.68", \
                        "0.008706, 0.009707, 0.01327, 0.02668, 0.07137, 0.2155, 0.68", \
                        "0.01494, 0.01732, 0.01975, 0.03047, 0.07145, 0.2155, 0.6801", \
                        "0.02565, 0.03024, 0.03686, 0.04868, 0.08076, 0.2159, 0.6801", \
                        "0.04372, 0.04898, 0.05455, 0.07882, 0.1219, 0.2289, 0.6809", \
                        "0.0817, 0.08441, 0.09749, 0.1284, 0.2081, 0.316, 0.6959", \
                        "0.16, 0.1636, 0.1814, 0.224, 0.3215, 0.5178, 0.8564");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001613, 0.005202, 0.01678, 0.05412, 0.1746, 0.5631");
                    values("0.01344, 0.01605, 0.02449, 0.05181, 0.1398, 0.4235, 1.338", \
                        "0.01406, 0.01644, 0.02463, 0.05179, 0.1398, 0.4235, 1.338", \
                        "0.02248, 0.02444, 0.03018, 0.05289, 0.1399, 0.4235, 1.338", \
                        "0.03654, 0.04076, 0.04996, 0.06837, 0.1424, 0.4236, 1.338", \
                        "0.058, 0.06169, 0.07749, 0.1111, 0.1736, 0.4255, 1.339", \
                        "0.09381, 0.1018, 0.1224, 0.1708, 0.2759, 0.4821, 1.34", \
                        "0.1723, 0.178, 0.2069, 0.2727, 0.4256, 0.7075, 1.415");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("pollen_sc__tiehilo_1") {
        leakage_power () {
            value : 0;
        }
        area : 6.394;
        cell_leakage_power : 0;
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
        pin ("HI") {
            direction : "output";
            function : "1";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }

    cell ("pollen_sc__welltap") {
        leakage_power () {
            value : 0;
        }
        area : 3.197;
        cell_leakage_power : 0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
}
