/* yokecells__tt_025C_1v80: written by yokechar (char/) from the cells' charjobs (celldef.py charjob: cell.yaml
   and spec/yokecells.yaml). Model section tt, 25 C, 1.8 V. Units: ns, pF, V, mA,
   leakage nW, internal energy pJ (= V * mA * ns). Do not edit: run `make char lib-update`. */
library ("yokecells__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    input_threshold_pct_rise : 50.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    lu_table_template ("delay_template_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
        index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
    }
    power_lut_template ("energy_template_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
        index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
    }
    power_lut_template ("input_energy_template_7") {
        variable_1 : "input_transition_time";
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
    }
    cell ("yokecells__c2_1") {
        /* netlist: build/cells/yokecells__c2_1/pex/yokecells__c2_1.pex.spice */
        area : 11.2608000000;
        cell_leakage_power : 0.0038643387;
        leakage_power () {
            value : 0.0027554241;
            when : "!A&!B&!Q";
        }
        leakage_power () {
            value : 0.0031153518;
            when : "A&!B&!Q";
        }
        leakage_power () {
            value : 0.0030730498;
            when : "!A&B&!Q";
        }
        leakage_power () {
            value : 0.0055940776;
            when : "A&B&Q";
        }
        leakage_power () {
            value : 0.0056070826;
            when : "!A&B&Q";
        }
        leakage_power () {
            value : 0.0030410460;
            when : "A&!B&Q";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0048255389;
            rise_capacitance : 0.0048330222;
            fall_capacitance : 0.0048180556;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0048039472;
            rise_capacitance : 0.0047886778;
            fall_capacitance : 0.0048192167;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("IQ") {
            direction : "internal";
            internal_node : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : "output";
            state_function : "IQ";
            max_capacitance : 0.0521950000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0132341400, 0.0133566156, 0.0135884052, 0.0139627332, 0.0144124920, 0.0147783240, 0.0150084000", \
                           "0.0129903120, 0.0131114376, 0.0133414452, 0.0137170332, 0.0141779520, 0.0145589040, 0.0147924000", \
                           "0.0127441080, 0.0128575296, 0.0130716252, 0.0134248932, 0.0138843720, 0.0143025840, 0.0145710000", \
                           "0.0122810220, 0.0123772176, 0.0125615052, 0.0128789532, 0.0133377120, 0.0138396240, 0.0142254000", \
                           "0.0117004680, 0.0117785916, 0.0119309652, 0.0122030532, 0.0126304920, 0.0131802840, 0.0137106000", \
                           "0.0113304240, 0.0113903496, 0.0115088652, 0.0117273132, 0.0120892320, 0.0126086040, 0.0132102000", \
                           "0.0116042220, 0.0116455536, 0.0117297252, 0.0118920132, 0.0121767120, 0.0126183240, 0.0132030000");
                }
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0302965200, 0.0304079400, 0.0306190800, 0.0309544200, 0.0313453800, 0.0316522800, 0.0318432600", \
                           "0.0300888000, 0.0302007600, 0.0304122600, 0.0307517400, 0.0311482800, 0.0314614800, 0.0316540800", \
                           "0.0298643400, 0.0299723400, 0.0301858200, 0.0305217000, 0.0309211200, 0.0312413400, 0.0314370000", \
                           "0.0296519400, 0.0297540000, 0.0299556000, 0.0302751000, 0.0306725400, 0.0310096800, 0.0312208200", \
                           "0.0293751000, 0.0294661800, 0.0296389800, 0.0299368800, 0.0303417000, 0.0307364400, 0.0310163400", \
                           "0.0289994400, 0.0290741400, 0.0292194000, 0.0294823800, 0.0298809000, 0.0303458400, 0.0307477800", \
                           "0.0292159800, 0.0292660200, 0.0293715000, 0.0295743600, 0.0299160000, 0.0303834600, 0.0308750400");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0146022300, 0.0147266496, 0.0149636052, 0.0153501732, 0.0158136120, 0.0161720640, 0.0163728000", \
                           "0.0144700200, 0.0145934496, 0.0148293252, 0.0152200332, 0.0157048920, 0.0160901640, 0.0162936000", \
                           "0.0141816420, 0.0142964136, 0.0145136052, 0.0148767732, 0.0153583920, 0.0157958640, 0.0160470000", \
                           "0.0135124020, 0.0136027836, 0.0137768652, 0.0140820732, 0.0145417320, 0.0150747840, 0.0154944000", \
                           "0.0126579600, 0.0127298736, 0.0128711052, 0.0131269932, 0.0135421920, 0.0141053040, 0.0146844000", \
                           "0.0121944240, 0.0122479236, 0.0123545052, 0.0125545932, 0.0128950920, 0.0134016840, 0.0140184000", \
                           "0.0126713520, 0.0127066176, 0.0127796652, 0.0129237732, 0.0131841720, 0.0136022040, 0.0141804000");
                }
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0300574800, 0.0301728600, 0.0303876000, 0.0307314000, 0.0311194800, 0.0314125200, 0.0315793800", \
                           "0.0296791200, 0.0297954000, 0.0300128400, 0.0303604200, 0.0307598400, 0.0310588200, 0.0312287400", \
                           "0.0291958200, 0.0293058000, 0.0295182000, 0.0298593000, 0.0302625000, 0.0305686800, 0.0307432800", \
                           "0.0287357400, 0.0288369000, 0.0290341800, 0.0293490000, 0.0297412200, 0.0300681000, 0.0302637600", \
                           "0.0283527000, 0.0284353200, 0.0285987600, 0.0288766800, 0.0292631400, 0.0296595000, 0.0299453400", \
                           "0.0281682000, 0.0282324600, 0.0283635000, 0.0286032600, 0.0289807200, 0.0294449400, 0.0298659600", \
                           "0.0289387800, 0.0289787400, 0.0290655000, 0.0292426200, 0.0295583400, 0.0300114000, 0.0305055000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1173448000, 0.1226022000, 0.1336479000, 0.1566001000, 0.2042022000, 0.3042943000, 0.5186309000", \
                           "0.1215583000, 0.1268082000, 0.1378497000, 0.1608049000, 0.2084482000, 0.3085928000, 0.5229205000", \
                           "0.1303886000, 0.1356077000, 0.1465890000, 0.1694578000, 0.2170935000, 0.3173899000, 0.5318626000", \
                           "0.1494387000, 0.1545930000, 0.1654527000, 0.1881690000, 0.2357836000, 0.3364087000, 0.5513716000", \
                           "0.1842143000, 0.1893887000, 0.2002498000, 0.2228968000, 0.2705116000, 0.3712810000, 0.5868149000", \
                           "0.2311668000, 0.2365021000, 0.2475807000, 0.2703734000, 0.3177787000, 0.4184460000, 0.6342986000", \
                           "0.2735512000, 0.2794552000, 0.2913798000, 0.3150306000, 0.3626931000, 0.4629516000, 0.6785091000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0512526700, 0.0572806800, 0.0704992300, 0.0995859500, 0.1635522000, 0.3033277000, 0.6071644000", \
                           "0.0512400900, 0.0572834500, 0.0705004300, 0.0995837600, 0.1635411000, 0.3033042000, 0.6071244000", \
                           "0.0512485100, 0.0572992200, 0.0705149700, 0.0995986900, 0.1635452000, 0.3033019000, 0.6071191000", \
                           "0.0514219000, 0.0574360800, 0.0706304400, 0.0996675900, 0.1635654000, 0.3032986000, 0.6071144000", \
                           "0.0529023000, 0.0587774600, 0.0717704700, 0.1005104000, 0.1640010000, 0.3034416000, 0.6071259000", \
                           "0.0569516300, 0.0625493100, 0.0749281200, 0.1026607000, 0.1650627000, 0.3038809000, 0.6074345000", \
                           "0.0675832000, 0.0725330000, 0.0836028800, 0.1090642000, 0.1686419000, 0.3052361000, 0.6078899000");
                }
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1952666000, 0.1991495000, 0.2068646000, 0.2214175000, 0.2477995000, 0.2961362000, 0.3905482000", \
                           "0.1998602000, 0.2037487000, 0.2114755000, 0.2260529000, 0.2524696000, 0.3008349000, 0.3952608000", \
                           "0.2112556000, 0.2151272000, 0.2228308000, 0.2373895000, 0.2638116000, 0.3121965000, 0.4066347000", \
                           "0.2374534000, 0.2413009000, 0.2489604000, 0.2634591000, 0.2898491000, 0.3382501000, 0.4327112000", \
                           "0.2975370000, 0.3013596000, 0.3089807000, 0.3234537000, 0.3498971000, 0.3984427000, 0.4930407000", \
                           "0.4178840000, 0.4220345000, 0.4302662000, 0.4457642000, 0.4736870000, 0.5238981000, 0.6196713000", \
                           "0.6298941000, 0.6348032000, 0.6444746000, 0.6624299000, 0.6939434000, 0.7483487000, 0.8474554000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0422889500, 0.0448618600, 0.0503356500, 0.0618631800, 0.0859579300, 0.1373390000, 0.2509812000", \
                           "0.0422805600, 0.0448536000, 0.0503270300, 0.0618574600, 0.0859586300, 0.1373338000, 0.2509756000", \
                           "0.0422914500, 0.0448595900, 0.0503392100, 0.0618627000, 0.0859501200, 0.1373273000, 0.2509720000", \
                           "0.0423071500, 0.0448794200, 0.0503653200, 0.0618968600, 0.0859788900, 0.1373354000, 0.2509717000", \
                           "0.0425410900, 0.0451303000, 0.0506266200, 0.0621339900, 0.0861575900, 0.1374156000, 0.2509896000", \
                           "0.0485032300, 0.0510413200, 0.0564210500, 0.0676987000, 0.0911572600, 0.1412665000, 0.2529704000", \
                           "0.0625020100, 0.0650780300, 0.0705015900, 0.0816675900, 0.1045145000, 0.1526664000, 0.2607326000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1177730000, 0.1230375000, 0.1341144000, 0.1571236000, 0.2047971000, 0.3048818000, 0.5191242000", \
                           "0.1222500000, 0.1275133000, 0.1385770000, 0.1615985000, 0.2093464000, 0.3095230000, 0.5237484000", \
                           "0.1323943000, 0.1376186000, 0.1486125000, 0.1715175000, 0.2192421000, 0.3196203000, 0.5340270000", \
                           "0.1551876000, 0.1603201000, 0.1711349000, 0.1937998000, 0.2414112000, 0.3421661000, 0.5572668000", \
                           "0.1938656000, 0.1990066000, 0.2098189000, 0.2324618000, 0.2801321000, 0.3809248000, 0.5966358000", \
                           "0.2416271000, 0.2468322000, 0.2576924000, 0.2801992000, 0.3274056000, 0.4281422000, 0.6443491000", \
                           "0.2818065000, 0.2875421000, 0.2990860000, 0.3220522000, 0.3689470000, 0.4688000000, 0.6843523000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0512575400, 0.0572876200, 0.0705132600, 0.0996022400, 0.1635732000, 0.3033608000, 0.6072125000", \
                           "0.0512525400, 0.0572814500, 0.0704926200, 0.0995772400, 0.1635437000, 0.3033207000, 0.6071553000", \
                           "0.0512478000, 0.0572960300, 0.0705113400, 0.0995951200, 0.1635431000, 0.3033027000, 0.6071250000", \
                           "0.0514143600, 0.0574337100, 0.0706278600, 0.0996704500, 0.1635637000, 0.3032949000, 0.6071123000", \
                           "0.0529504700, 0.0588503900, 0.0720212000, 0.1007691000, 0.1642384000, 0.3034405000, 0.6071244000", \
                           "0.0569941200, 0.0625098500, 0.0748007900, 0.1025372000, 0.1651380000, 0.3043378000, 0.6079062000", \
                           "0.0687663700, 0.0734311800, 0.0839904000, 0.1088834000, 0.1682816000, 0.3052446000, 0.6082918000");
                }
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1929462000, 0.1968741000, 0.2046636000, 0.2193146000, 0.2457832000, 0.2941653000, 0.3886025000", \
                           "0.1955912000, 0.1995080000, 0.2072872000, 0.2219423000, 0.2484347000, 0.2968397000, 0.3912780000", \
                           "0.2043123000, 0.2081919000, 0.2159123000, 0.2305024000, 0.2569609000, 0.3053641000, 0.3998022000", \
                           "0.2299527000, 0.2337949000, 0.2414435000, 0.2559288000, 0.2823122000, 0.3307112000, 0.4251640000", \
                           "0.2961549000, 0.2999588000, 0.3075447000, 0.3219673000, 0.3483706000, 0.3969147000, 0.4915258000", \
                           "0.4330085000, 0.4371762000, 0.4453612000, 0.4606470000, 0.4882726000, 0.5384292000, 0.6342673000", \
                           "0.6559769000, 0.6612452000, 0.6715017000, 0.6900886000, 0.7215065000, 0.7746160000, 0.8724794000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0423054700, 0.0448736500, 0.0503542600, 0.0618811500, 0.0859863000, 0.1373851000, 0.2510453000", \
                           "0.0422851000, 0.0448572800, 0.0503289100, 0.0618558800, 0.0859654300, 0.1373520000, 0.2509985000", \
                           "0.0422759700, 0.0448622900, 0.0503356200, 0.0618459300, 0.0859602900, 0.1373406000, 0.2509830000", \
                           "0.0423053100, 0.0448876100, 0.0503820100, 0.0619102700, 0.0859883200, 0.1373506000, 0.2509799000", \
                           "0.0425579400, 0.0451502600, 0.0506512500, 0.0621778600, 0.0862158900, 0.1374515000, 0.2510032000", \
                           "0.0510924000, 0.0533478800, 0.0582007100, 0.0687237600, 0.0916744300, 0.1417392000, 0.2533229000", \
                           "0.0710009100, 0.0733669100, 0.0781887300, 0.0877734900, 0.1076186000, 0.1528296000, 0.2603512000");
                }
            }
        }
        statetable ("A B", "IQ") {
            table : "L L : - : L, \
                     H H : - : H, \
                     L H : - : N, \
                     H L : - : N";
        }
    }
    cell ("yokecells__gsrf2_1") {
        /* netlist: build/cells/yokecells__gsrf2_1/pex/yokecells__gsrf2_1.pex.spice */
        area : 15.0144000000;
        cell_leakage_power : 0.0063519861;
        leakage_power () {
            value : 0.0061663895;
            when : "!S&R&!Q";
        }
        leakage_power () {
            value : 0.0065373647;
            when : "!S&!R&!Q";
        }
        leakage_power () {
            value : 0.0061668777;
            when : "S&!R&Q";
        }
        leakage_power () {
            value : 0.0065373125;
            when : "!S&!R&Q";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0040213667;
            rise_capacitance : 0.0070109444;
            fall_capacitance : 0.0010317889;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                fall_power ("input_energy_template_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0002540124, 0.0002538900, 0.0002541672, 0.0002541366, 0.0002541438, 0.0002541510, 0.0002541726");
                }
            }
        }
        pin ("R") {
            direction : "input";
            capacitance : 0.0039312194;
            rise_capacitance : 0.0070118333;
            fall_capacitance : 0.0008506056;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                fall_power ("input_energy_template_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0002627316, 0.0002626668, 0.0002628756, 0.0002628198, 0.0002628270, 0.0002628360, 0.0002628558");
                }
            }
        }
        pin ("IQ") {
            direction : "internal";
            internal_node : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : "output";
            state_function : "IQ";
            max_capacitance : 0.0521950000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0201492000, 0.0200574648, 0.0199235826, 0.0197613666, 0.0196077960, 0.0195134220, 0.0195174000", \
                           "0.0200640600, 0.0199730448, 0.0198399726, 0.0196790166, 0.0195270660, 0.0194345820, 0.0194409000", \
                           "0.0202473900, 0.0201510648, 0.0200101626, 0.0198393066, 0.0196761060, 0.0195704820, 0.0195624000", \
                           "0.0214868700, 0.0213637248, 0.0211817826, 0.0209603466, 0.0207397260, 0.0205699320, 0.0204903000", \
                           "0.0233271900, 0.0231504048, 0.0228774726, 0.0225402066, 0.0222001560, 0.0219117420, 0.0217044000", \
                           "0.0272672100, 0.0269954748, 0.0265463226, 0.0259496766, 0.0253164060, 0.0247228020, 0.0241893000", \
                           "0.0367696800, 0.0364565448, 0.0359187426, 0.0351596466, 0.0342749160, 0.0332885520, 0.0321138000");
                }
            }
            internal_power () {
                related_pin : "R";
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0176459400, 0.0176642100, 0.0173942100, 0.0166806000, 0.0158184000, 0.0151413300, 0.0145318500", \
                           "0.0175680000, 0.0175843800, 0.0173205900, 0.0166199400, 0.0157704300, 0.0151029000, 0.0145003500", \
                           "0.0177581700, 0.0178165800, 0.0176222700, 0.0169908300, 0.0161594100, 0.0154639800, 0.0147744000", \
                           "0.0190759500, 0.0192711600, 0.0193368600, 0.0189846900, 0.0182400300, 0.0173644200, 0.0162261000", \
                           "0.0209389500, 0.0212248800, 0.0215734500, 0.0217962900, 0.0215724600, 0.0206523900, 0.0190984500", \
                           "0.0242669700, 0.0245539800, 0.0249245100, 0.0252904500, 0.0255507300, 0.0254767500, 0.0245427300", \
                           "0.0330664500, 0.0333351900, 0.0337481100, 0.0343201500, 0.0350109900, 0.0355800600, 0.0356105700");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.5884338000, 0.6138603000, 0.6608185000, 0.7391610000, 0.8523743000, 0.9907576000, 1.2055600000", \
                           "0.5828618000, 0.6082250000, 0.6550581000, 0.7331825000, 0.8460867000, 0.9841846000, 1.1989850000", \
                           "0.6064033000, 0.6322192000, 0.6799290000, 0.7596377000, 0.8749721000, 1.0153720000, 1.2302080000", \
                           "0.7308224000, 0.7587437000, 0.8105216000, 0.8977471000, 1.0253640000, 1.1781220000, 1.3935420000", \
                           "0.9587310000, 0.9910123000, 1.0516460000, 1.1555340000, 1.3094070000, 1.4883380000, 1.7063760000", \
                           "1.4710060000, 1.5086070000, 1.5802370000, 1.7040890000, 1.8888650000, 2.1011880000, 2.3240290000", \
                           "3.0759660000, 3.1137490000, 3.1865650000, 3.3138980000, 3.5060680000, 3.7296380000, 3.9521410000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1657907000, 0.1829944000, 0.2128514000, 0.2548299000, 0.2968649000, 0.3589522000, 0.5961697000", \
                           "0.1651271000, 0.1823042000, 0.2120980000, 0.2539805000, 0.2959793000, 0.3583750000, 0.5960293000", \
                           "0.1701732000, 0.1875406000, 0.2177658000, 0.2603589000, 0.3026590000, 0.3627810000, 0.5971114000", \
                           "0.1959063000, 0.2140271000, 0.2462442000, 0.2928115000, 0.3376414000, 0.3869116000, 0.6035439000", \
                           "0.2542601000, 0.2745009000, 0.3115869000, 0.3666641000, 0.4156621000, 0.4413460000, 0.6195701000", \
                           "0.4067576000, 0.4228772000, 0.4543584000, 0.5036689000, 0.5429491000, 0.5307302000, 0.6500306000", \
                           "0.5060372000, 0.5182040000, 0.5430243000, 0.5838814000, 0.6154737000, 0.5888905000, 0.6774506000");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0616556600, 0.0755687500, 0.1263359000, 0.8145775000, 0.8653661000, 0.9476842000, 1.0814270000", \
                           "0.0584035100, 0.0721441800, 0.1220244000, 0.8087491000, 0.8605273000, 0.9431742000, 1.0770370000", \
                           "0.0591055600, 0.0735665800, 0.1292525000, 0.8671785000, 0.9154260000, 0.9959403000, 1.1275250000", \
                           "0.0693038300, 0.0900185400, 1.0761070000, 1.1157730000, 1.1610650000, 1.2351470000, 1.3572370000", \
                           "0.0953013900, 1.3743040000, 1.4475620000, 1.5257210000, 1.6032610000, 1.6906110000, 1.8092380000", \
                           "1.9136660000, 1.9868400000, 2.0919410000, 2.2208620000, 2.3703610000, 2.5334480000, 2.6952340000", \
                           "3.4422600000, 3.5354780000, 3.6856880000, 3.9049620000, 4.1989640000, 4.5380780000, 4.8657510000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0715547000, 0.8340023000, 0.8436354000, 0.8408374000, 0.7910656000, 0.3117836000, 0.3724529000", \
                           "0.0702748200, 0.8304800000, 0.8406622000, 0.8387065000, 0.7898836000, 0.3119429000, 0.3724471000", \
                           "0.0791186900, 0.8715509000, 0.8871687000, 0.8886352000, 0.8255320000, 0.3036198000, 0.3710695000", \
                           "1.0297990000, 1.0614980000, 1.0939110000, 1.1058180000, 0.2794988000, 0.2778795000, 0.3660572000", \
                           "1.3484200000, 1.3937440000, 1.4483190000, 1.4748110000, 0.2090150000, 0.2560385000, 0.3593621000", \
                           "1.9548170000, 2.0123510000, 2.0787780000, 0.1849100000, 0.2003543000, 0.2478231000, 0.3538639000", \
                           "0.1747018000, 0.1763961000, 0.1788667000, 0.1838963000, 0.1997005000, 0.2468048000, 0.3518194000");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            state_function : "!IQ";
            max_capacitance : 0.0521950000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "S";
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0201492000, 0.0202372200, 0.0200546100, 0.0193072500, 0.0182213100, 0.0172715400, 0.0163599300", \
                           "0.0200640600, 0.0201501000, 0.0199739700, 0.0192383100, 0.0181655100, 0.0172266300, 0.0163234800", \
                           "0.0202473900, 0.0203826600, 0.0202987800, 0.0196816500, 0.0186607800, 0.0176930100, 0.0166754700", \
                           "0.0214868700, 0.0217693800, 0.0220307400, 0.0218969100, 0.0211475700, 0.0200064600, 0.0184948200", \
                           "0.0233272800, 0.0236473200, 0.0240653700, 0.0244216800, 0.0244143000, 0.0236706300, 0.0220419000", \
                           "0.0272669400, 0.0276126300, 0.0280731600, 0.0285514200, 0.0289406700, 0.0290405700, 0.0282971700", \
                           "0.0367700400, 0.0370846800, 0.0375730200, 0.0382541400, 0.0390961800, 0.0398392200, 0.0400118400");
                }
            }
            internal_power () {
                related_pin : "R";
                rise_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0176459400, 0.0176217948, 0.0175923126, 0.0175692366, 0.0175762260, 0.0176347620, 0.0177489000", \
                           "0.0175680000, 0.0175443048, 0.0175153626, 0.0174930066, 0.0175011660, 0.0175613220, 0.0176778000", \
                           "0.0177581700, 0.0177301548, 0.0176945526, 0.0176630166, 0.0176604660, 0.0177083820, 0.0178155000", \
                           "0.0190759500, 0.0190253448, 0.0189529326, 0.0188703666, 0.0188061660, 0.0187869420, 0.0188289000", \
                           "0.0209388600, 0.0208363248, 0.0206783226, 0.0204833466, 0.0202977360, 0.0201589020, 0.0200763000", \
                           "0.0242670600, 0.0241126848, 0.0238527126, 0.0234954666, 0.0231059160, 0.0227344320, 0.0223830000", \
                           "0.0330656400, 0.0328822848, 0.0325576926, 0.0320721066, 0.0314616960, 0.0307199520, 0.0297585000");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0633995000, 0.0778913200, 0.1323973000, 1.0100590000, 1.0314100000, 1.0947100000, 1.2152660000", \
                           "0.0601462500, 0.0744245100, 0.1277687000, 1.0038610000, 1.0260960000, 1.0897790000, 1.2104890000", \
                           "0.0608689500, 0.0757962100, 0.1350829000, 1.0656650000, 1.0890720000, 1.1511150000, 1.2690700000", \
                           "0.0712998400, 0.0925588800, 1.2947470000, 1.3349550000, 1.3703150000, 1.4297220000, 1.5379400000", \
                           "0.0984423900, 1.6224270000, 1.7006460000, 1.7843510000, 1.8663550000, 1.9551910000, 2.0683700000", \
                           "2.2367810000, 2.3162130000, 2.4312500000, 2.5724040000, 2.7352380000, 2.9136520000, 3.0853210000", \
                           "3.8957860000, 3.9985400000, 4.1651770000, 4.4096540000, 4.7410680000, 5.1272900000, 5.4968550000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0889156400, 1.0244910000, 1.0325290000, 1.0190710000, 0.9519143000, 0.2974004000, 0.3674193000", \
                           "0.0860050000, 1.0203200000, 1.0289570000, 1.0164170000, 0.9503653000, 0.2976213000, 0.3674306000", \
                           "0.1052068000, 1.0631000000, 1.0788400000, 1.0727450000, 0.9960818000, 0.2895844000, 0.3659230000", \
                           "1.2328140000, 1.2670960000, 1.3039540000, 1.3182490000, 0.2349478000, 0.2659644000, 0.3605527000", \
                           "1.5912330000, 1.6404530000, 1.7008790000, 1.7359910000, 0.2019175000, 0.2492908000, 0.3540086000", \
                           "2.2783330000, 2.3429440000, 2.4221980000, 0.1836379000, 0.1985676000, 0.2443866000, 0.3494383000", \
                           "0.1731842000, 0.1752280000, 0.1781250000, 0.1834031000, 0.1983737000, 0.2439427000, 0.3480807000");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.5087999000, 0.5315904000, 0.5737808000, 0.6444971000, 0.7482551000, 0.8809244000, 1.0986890000", \
                           "0.5037075000, 0.5264345000, 0.5684990000, 0.6389960000, 0.7424557000, 0.8748705000, 1.0926200000", \
                           "0.5253514000, 0.5485859000, 0.5916306000, 0.6638658000, 0.7699255000, 0.9047658000, 1.1228120000", \
                           "0.6391190000, 0.6647260000, 0.7123666000, 0.7928438000, 0.9114049000, 1.0584900000, 1.2782120000", \
                           "0.8507087000, 0.8805391000, 0.9366370000, 1.0330250000, 1.1769710000, 1.3502120000, 1.5748040000", \
                           "1.3022530000, 1.3391250000, 1.4089660000, 1.5296020000, 1.7103380000, 1.9230260000, 2.1583900000", \
                           "2.7627240000, 2.8026960000, 2.8787050000, 3.0102720000, 3.2082490000, 3.4428500000, 3.6867140000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1415943000, 0.1571562000, 0.1840386000, 0.2226693000, 0.2661632000, 0.3424482000, 0.5929915000", \
                           "0.1410613000, 0.1565864000, 0.1833999000, 0.2219354000, 0.2654006000, 0.3419613000, 0.5928803000", \
                           "0.1457775000, 0.1615915000, 0.1889530000, 0.2282615000, 0.2719722000, 0.3462323000, 0.5938604000", \
                           "0.1692126000, 0.1862870000, 0.2162003000, 0.2593878000, 0.3048363000, 0.3684099000, 0.5995381000", \
                           "0.2160753000, 0.2355385000, 0.2706320000, 0.3225712000, 0.3732473000, 0.4169873000, 0.6138764000", \
                           "0.3315737000, 0.3513324000, 0.3877513000, 0.4425186000, 0.4905666000, 0.5011456000, 0.6428050000", \
                           "0.4313840000, 0.4489308000, 0.4816085000, 0.5315445000, 0.5739045000, 0.5674557000, 0.6730458000");
                }
            }
        }
        statetable ("S R", "IQ") {
            table : "H L : - : H, \
                     L H : - : L, \
                     L L : - : N, \
                     H H : - : X";
        }
    }
    cell ("yokecells__tie_1") {
        /* netlist: build/cells/yokecells__tie_1/pex/yokecells__tie_1.pex.spice */
        area : 5.0048000000;
        cell_leakage_power : 0.0000000406;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("HI") {
            direction : "output";
            function : "1";
            max_capacitance : 0.0521950000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
            max_capacitance : 0.0521950000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
