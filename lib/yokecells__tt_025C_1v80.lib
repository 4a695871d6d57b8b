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
}
