// Design-rule values used by the generator, in 5 nm units, each named after the rule in the
// kit's rule manual (see ../shared/notes/sky130-cell-rules.md for sources).
#pragma once
#include "geom.hpp"

namespace yoke::rules {

constexpr Coord kRowHeight = 544;       // 2.72 um unithd row
constexpr Coord kSite = 92;             // 0.46 um unithd site

constexpr Coord difftap_1 = 30;         // diff width 0.15
constexpr Coord difftap_3 = 54;         // diff spacing 0.27
constexpr Coord difftap_2_sc = 72;      // gate W >= 0.36 inside areaid.sc (0.42 avoids special_ devices)
constexpr Coord kMinRegularW = 84;      // 0.42: narrower extracts as special_nfet/pfet
// The widest device (finger) each row of the template takes; the stick reader folds wider ones.
// n 0.655: the diffusion starts at y 0.235 and the nsdm stripe ends at 1.015, which must enclose
// it by nsdm.5a 0.125 (licon.14 to the gate-contact row at y 1.19 would allow 0.68).
// p 0.975: the diffusion ends at y 2.485 and must keep licon.14 0.235 (Magic's p value) from the
// gate contacts at y 1.19 (the psdm stripe, from 1.355 with psdm.5a, would allow 1.005).
constexpr Coord kMaxNW = 131;
constexpr Coord kMaxPW = 195;
// Not a kit rule: the longest gate the generator lays out (the placer spaces the slots by L).
constexpr Coord kMaxL = 800;            // 4.0
constexpr Coord poly_1a = 30;           // poly width / minimum L 0.15
constexpr Coord poly_2 = 42;            // poly spacing 0.21
constexpr Coord poly_4 = 15;            // field poly to diff 0.075
constexpr Coord poly_7 = 50;            // diff past gate (source/drain length) 0.25
constexpr Coord poly_8 = 26;            // poly endcap past diff 0.13
constexpr Coord licon_1 = 34;           // licon is exactly 0.17 x 0.17
constexpr Coord licon_2 = 34;           // licon spacing 0.17
constexpr Coord licon_5a = 8;           // diff encloses licon 0.04 all round
constexpr Coord licon_5c = 12;          // ... and 0.06 on one pair of opposite sides
constexpr Coord licon_8 = 10;           // poly encloses poly licon 0.05 all round
constexpr Coord licon_8a = 16;          // ... and 0.08 on one pair of opposite sides
constexpr Coord licon_11a = 10;         // diff licon to gate 0.05 inside areaid.sc
constexpr Coord licon_14 = 38;          // poly licon to ndiff 0.19
constexpr Coord licon_14p = 47;         // poly licon to pdiff 0.235 (Magic's value, with psdm.5a)
constexpr Coord li_1 = 34;              // li1 width 0.17
constexpr Coord li_3 = 34;              // li1 spacing 0.17
constexpr Coord li_5 = 16;              // li1 encloses licon 0.08 on one pair of opposite sides
constexpr Coord ct_1 = 34;              // mcon is exactly 0.17 x 0.17
constexpr Coord ct_2 = 38;              // mcon spacing 0.19
constexpr Coord m1_1 = 28;              // met1 width 0.14
constexpr Coord m1_2 = 28;              // met1 spacing 0.14
constexpr Coord m1_4 = 6;               // met1 encloses mcon 0.03 all round
constexpr Coord m1_5 = 12;              // ... and 0.06 on one pair of opposite sides
constexpr long long m1_6 = 3320;        // met1 area 0.083 um^2 in unit^2 (0.083 * 200 * 200)
constexpr long long li_6 = 2244;        // li1 area 0.0561 um^2
constexpr Coord nwell_edge = 38;        // nwell overhang past the cell edge 0.19 (kit row template)

// How the block router reaches a pin (OpenROAD's pin_access on sky130hd; see docs/generator.md,
// "Pin access"). Not kit rules: the router's, measured with OpenROAD 26Q2 on probe LEFs
// (tests/test_pin_access.py repeats the measurement, so a different OpenROAD is caught).
constexpr Coord kLi1TrackX = 46, kLi1TrackPitch = 92;   // li1 x tracks 0.23 + 0.46 k (platform make_tracks)
constexpr Coord kM1TrackOffset = 34, kM1TrackPitch = 68;   // met1 y tracks 0.17 + 0.34 k (tracks.info)
constexpr Coord kViaPadHalfLong = 29, kViaPadHalfShort = 23;  // L1M1_PR met1 0.29 x 0.23 (or turned)
// An access point is kept only when a met1 stub from the via centre, 0.14 wide, reaching 0.49 in
// one of the four directions keeps m1.2 from other nets' met1 (a bar 0.63 from the centre leaves
// it, 0.625 does not).
constexpr Coord kAccessEscape = 98;
constexpr Coord kAccessApart = 17;      // half the li1 width: two points closer in x and in y are one
constexpr int kMinAccess = 3;
// A landing bar on a track row: its two ends and its centre are via places 0.09 apart.
constexpr Coord kAccessBar = 70;        // 0.35
           // OpenROAD's own aim per standard-cell pin (min_access_points)

}  // namespace yoke::rules
