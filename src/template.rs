//! Double-height template and the kit rules that the model and the drawing share. Lengths in nm.

pub const SITE_W: i64 = 460;
pub const CELL_H: i64 = 5440;
pub const HALF_H: i64 = 2720;
pub const SITE_NAME: &str = "yamuk_double";

// rails, met1
pub const RAIL_HALF: i64 = 240;

// bands of the lower half; the upper half mirrors them about HALF_H
pub const NDIFF_BOTTOM: i64 = 235;
pub const NDIFF_MAX: i64 = 650;
pub const PDIFF_TOP: i64 = 2485;
pub const PDIFF_MAX: i64 = 1000;
pub const NPC_BOTTOM: i64 = 975;
pub const NPC_TOP: i64 = 1345;
pub const NWELL: (i64, i64) = (1305, 4135);
pub const NWELL_OVERHANG: i64 = 190;
pub const HVTP: (i64, i64) = (1250, 4190);
pub const PSDM: (i64, i64) = (1355, 4085);
pub const NSDM_LOWER: (i64, i64) = (-190, 1015);
pub const NSDM_UPPER: (i64, i64) = (4425, 5630);

// kit rules (sky130 KLayout deck names)
pub const GATE_L: i64 = 150; // poly.1a
pub const POLY_SPACE: i64 = 210; // poly.2
pub const POLY_DIFF_SPACE: i64 = 75; // poly.4
pub const POLY_ENDCAP: i64 = 130; // poly.8
pub const DIFF_SPACE: i64 = 270; // difftap.3
pub const LICON: i64 = 170; // licon.1
pub const LICON_SPACE: i64 = 170; // licon.2
pub const DIFF_LICON_ENC: i64 = 40; // licon.5a
pub const DIFF_LICON_ENC2: i64 = 60; // licon.5c, two opposite sides
pub const LICON_GATE: i64 = 55; // licon.11
pub const POLY_LICON_ENC: i64 = 50; // licon.8
pub const POLY_LICON_ENC2: i64 = 80; // licon.8a, two opposite sides
pub const LI_W: i64 = 170; // li.1
pub const LI_SPACE: i64 = 170; // li.3
pub const LI_LICON_ENC2: i64 = 80; // li.5, two opposite sides
pub const MCON: i64 = 170; // ct.1
pub const MCON_SPACE: i64 = 190; // ct.2
pub const M1_W: i64 = 140; // m1.1
pub const M1_SPACE: i64 = 140; // m1.2
pub const M1_AREA_NM2: i64 = 83_000; // m1.6
pub const LI_AREA_NM2: i64 = 56_100; // li.6
pub const M1_MCON_ENC: i64 = 30; // m1.4
pub const M1_MCON_ENC2: i64 = 60; // m1.5, two opposite sides
pub const VIA: i64 = 150; // via.1a
pub const M1_VIA_ENC: i64 = 55; // via.4a
pub const M1_VIA_ENC2: i64 = 85; // via.5a, two opposite sides
pub const NPC_LICON_ENC: i64 = 100; // npc around a poly licon

// column distances, derived from the rules above
pub const CONTACT_TO_GATE: i64 = LICON / 2 + LICON_GATE + GATE_L / 2; // 215
pub const GATE_TO_GATE: i64 = GATE_L + POLY_SPACE; // 360
pub const CONTACT_TO_DIFF_EDGE: i64 = LICON / 2 + DIFF_LICON_ENC; // 125
pub const FIRST_CONTACT: i64 = DIFF_SPACE / 2 + CONTACT_TO_DIFF_EDGE; // 260
pub const BREAK: i64 = 2 * CONTACT_TO_DIFF_EDGE + DIFF_SPACE; // 520 between contact centres

/// Gate columns in a cell of `sites` sites. Columns sit on a fixed pitch of two contact-to-gate
/// distances, with a contact slot on either side of each, and the first and last slots keep
/// FIRST_CONTACT from the cell edges.
pub fn columns_for(sites: i64) -> usize {
    ((sites * SITE_W - 2 * FIRST_CONTACT) / (2 * CONTACT_TO_GATE)).max(0) as usize
}

/// The least width in sites with at least `columns` gate columns.
pub fn sites_for(columns: usize) -> i64 {
    (1..).find(|&w| columns_for(w) >= columns).unwrap()
}

/// x of grid line v in a cell of `sites` sites: slot v / 2 when v is even, gate column v / 2
/// when odd. The lines are centred in the cell, so a mirrored layout is on the same grid.
pub fn line_x(sites: i64, v: usize) -> i64 {
    let columns = columns_for(sites) as i64;
    let first = (sites * SITE_W - 2 * CONTACT_TO_GATE * columns) / 2;
    first + CONTACT_TO_GATE * v as i64
}

// gate-contact pad in the npc channel: licon with 0.05 of poly at the sides and 0.08 above and below
pub const PAD_W: i64 = LICON + 2 * POLY_LICON_ENC; // 270
pub const PAD_H: i64 = LICON + 2 * POLY_LICON_ENC2; // 330
pub const PAD_SHIFT: i64 = 70;
pub const PAD_LI_W: i64 = LICON + 2 * LI_LICON_ENC2; // 330
pub const PAD_LICON_Y: i64 = (NPC_BOTTOM + NPC_TOP) / 2; // 1160

/// Grid levels, one y a level, lower half first. Levels 6 and 7 lie under the middle rail and
/// carry li1 only. Levels 0, 1, 12 and 13 sit 60 nm below the kit's tracks in the nfet bands so
/// that a wire there keeps li.3 from a gate-contact pad; the others are the kit's tracks.
pub const LEVELS: [i64; 14] = [
    450, 790, 1190, 1530, 1870, 2210, 2550, 2890, 3230, 3570, 3910, 4250, 4650, 4990,
];
pub const CHANNEL_LEVEL: [usize; 2] = [2, 11];
/// Levels where an access point may lie: the kit's horizontal tracks clear of the rails.
pub const ACCESS_LEVELS: [usize; 8] = [2, 3, 4, 5, 8, 9, 10, 11];
/// Levels where met1 may run, and where an mcon may sit.
pub const MET1_LEVELS: [usize; 10] = [1, 2, 3, 4, 5, 8, 9, 10, 11, 12];

/// The level that mirrors `level` about the middle rail.
pub fn mirror_level(level: usize) -> usize {
    LEVELS.len() - 1 - level
}

/// Kit track k lies at y = 0.17 + 0.34 k.
pub fn track_y(k: i64) -> i64 {
    170 + 340 * k
}

/// The li1 of a gate-contact pad in a half: the licon's enclosure joined to a point on the
/// channel level, as (bottom, top).
pub fn pad_li_span(half: usize) -> (i64, i64) {
    let lower = (PAD_LICON_Y - LICON / 2, LEVELS[CHANNEL_LEVEL[0]] + LI_W / 2);
    if half == 0 { lower } else { (mirror(lower.1), mirror(lower.0)) }
}

fn crowds(span: (i64, i64), y: i64) -> bool {
    y + LI_W / 2 + LI_SPACE > span.0 && y - LI_W / 2 - LI_SPACE < span.1
}

/// Kit tracks that a pad blocks for li1 of another net running past it.
pub fn pad_blocked_tracks(half: usize) -> Vec<i64> {
    (0..16).filter(|&k| crowds(pad_li_span(half), track_y(k))).collect()
}

/// Grid levels that a pad blocks for li1 of another net running past it.
pub fn pad_blocked_levels(half: usize) -> Vec<usize> {
    (0..LEVELS.len()).filter(|&l| crowds(pad_li_span(half), LEVELS[l])).collect()
}

/// The lowest licon row of a full pfet band, nearest the channel, and the one above it.
pub const LOW_LICON_Y: i64 = PDIFF_TOP - PDIFF_MAX + DIFF_LICON_ENC2 + LICON / 2;
pub const MID_LICON_Y: i64 = LOW_LICON_Y + LICON + LICON_SPACE;

/// How a pfet contact is drawn. Between full-width devices a contact has the two licons
/// nearest the channel, or only the lowest one, so that its li1 stays clear of the level under
/// the middle rail and of the levels above it. Next to a narrower device the licons are placed
/// from the rail side down, and the li1 covers the whole band.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Strap {
    Full,
    Single,
    Narrow,
}

pub const STRAPS: [Strap; 3] = [Strap::Full, Strap::Single, Strap::Narrow];

/// Licon centres of a pfet contact in the lower band, or None where the kind has no fixed rows.
pub fn strap_rows(kind: Strap) -> Option<Vec<i64>> {
    match kind {
        Strap::Full => Some(vec![LOW_LICON_Y, MID_LICON_Y]),
        Strap::Single => Some(vec![LOW_LICON_Y]),
        Strap::Narrow => None,
    }
}

/// Vertical extent of the li1 of a diffusion contact in a band, as (bottom, top). In an nfet
/// band every contact is the same; in a pfet band it depends on the kind.
pub fn strap_span(band: usize, kind: Strap) -> (i64, i64) {
    let lower = if band_is_p(band) {
        let bottom = LOW_LICON_Y - LICON / 2 - LI_LICON_ENC2;
        match kind {
            Strap::Full => (bottom, MID_LICON_Y + LICON / 2 + LI_LICON_ENC2),
            Strap::Single => (bottom, LOW_LICON_Y + LICON / 2 + LI_LICON_ENC2),
            Strap::Narrow => (bottom, PDIFF_TOP - 10),
        }
    } else {
        (NDIFF_BOTTOM + 20, LEVELS[1] + 115)
    };
    if band_half(band) == 0 { lower } else { (mirror(lower.1), mirror(lower.0)) }
}

/// Levels that a contact's li1 covers.
pub fn strap_levels(band: usize, kind: Strap) -> Vec<usize> {
    let (bottom, top) = strap_span(band, kind);
    (0..LEVELS.len()).filter(|&l| LEVELS[l] >= bottom && LEVELS[l] <= top).collect()
}

/// Levels beside a contact whose points its li1 overlaps, so that only the contact's own net
/// may hold them.
pub fn strap_crowded_levels(band: usize, kind: Strap) -> Vec<usize> {
    let (bottom, top) = strap_span(band, kind);
    let covered = strap_levels(band, kind);
    (0..LEVELS.len())
        .filter(|l| !covered.contains(l))
        .filter(|&l| LEVELS[l] - LI_W / 2 - LI_SPACE < top && LEVELS[l] + LI_W / 2 + LI_SPACE > bottom)
        .collect()
}

/// The level under the middle rail that a supply contact's li1 covers on its way to the rail,
/// and the one beyond it that the rail's mcon crowds.
pub fn rail_levels(band: usize) -> (usize, usize) {
    if band == 1 { (6, 7) } else { (7, 6) }
}

/// Half the router's met1 pad at an access point, as (x, y): the via's pad of the platform's
/// M1M2_PR, which encloses the mcon's.
pub const ROUTER_PAD_HALF: (i64, i64) = (VIA / 2 + M1_VIA_ENC2, VIA / 2 + M1_VIA_ENC);

/// Vertical platform tracks of sky130hd, where the router reaches a pin.
pub fn platform_x(k: i64) -> i64 {
    230 + SITE_W * k
}

/// Bands: 0 lower nfet, 1 lower pfet, 2 upper pfet, 3 upper nfet.
pub fn band_half(band: usize) -> usize {
    if band < 2 { 0 } else { 1 }
}

pub fn band_is_p(band: usize) -> bool {
    band == 1 || band == 2
}

/// Mirror a y of the lower half into the upper half.
pub fn mirror(y: i64) -> i64 {
    CELL_H - y
}

/// Diffusion extent (bottom, top) of a band for a device of width w.
pub fn diff_span(band: usize, w: i64) -> (i64, i64) {
    let lower = if band_is_p(band) { (PDIFF_TOP - w, PDIFF_TOP) } else { (NDIFF_BOTTOM, NDIFF_BOTTOM + w) };
    if band_half(band) == 0 { lower } else { (mirror(lower.1), mirror(lower.0)) }
}

pub fn units(nm: i64) -> i64 {
    debug_assert!(nm % 5 == 0, "{nm} nm is off the 5 nm grid");
    nm / 5
}

#[cfg(test)]
mod tests {
    use super::*;

    fn mirrored(levels: &[usize]) -> Vec<usize> {
        let mut out: Vec<usize> = levels.iter().map(|&l| mirror_level(l)).collect();
        out.sort();
        out
    }

    #[test]
    fn levels_mirror_about_the_middle_rail() {
        for l in 0..LEVELS.len() {
            assert_eq!(LEVELS[mirror_level(l)], mirror(LEVELS[l]));
        }
        assert_eq!(mirrored(&CHANNEL_LEVEL), CHANNEL_LEVEL.to_vec());
        assert_eq!(mirrored(&ACCESS_LEVELS), ACCESS_LEVELS.to_vec());
        assert_eq!(mirrored(&MET1_LEVELS), MET1_LEVELS.to_vec());
    }

    #[test]
    fn pad_blocks_the_mirrored_tracks_above() {
        let lower = pad_blocked_tracks(0);
        assert_eq!(lower, vec![2, 3]);
        let upper: Vec<i64> = lower.iter().rev().map(|k| 15 - k).collect();
        assert_eq!(pad_blocked_tracks(1), upper);
        assert_eq!(pad_blocked_levels(0), vec![CHANNEL_LEVEL[0]]);
        assert_eq!(pad_blocked_levels(1), vec![CHANNEL_LEVEL[1]]);
    }

    #[test]
    fn contacts_mirror_and_crowd_only_what_they_overlap() {
        for kind in STRAPS {
            for (low, high) in [(0, 3), (1, 2)] {
                assert_eq!(mirrored(&strap_levels(low, kind)), strap_levels(high, kind));
                assert_eq!(mirrored(&strap_crowded_levels(low, kind)), strap_crowded_levels(high, kind));
            }
            for band in 0..4 {
                let (bottom, top) = strap_span(band, kind);
                for l in strap_crowded_levels(band, kind) {
                    // a crowded point of the contact's own net merges with its li1
                    assert!(LEVELS[l] - LI_W / 2 <= top && LEVELS[l] + LI_W / 2 >= bottom, "band {band} {kind:?} level {l}");
                }
            }
        }
        assert_eq!(strap_levels(1, Strap::Full), vec![3, 4]);
        assert_eq!(strap_crowded_levels(1, Strap::Full), vec![5]);
        assert_eq!(strap_levels(1, Strap::Single), vec![3]);
        assert_eq!(strap_crowded_levels(1, Strap::Single), vec![4]);
        assert_eq!(strap_crowded_levels(1, Strap::Narrow), vec![6]);
        assert_eq!(strap_levels(0, Strap::Full), vec![0, 1]);
    }

    #[test]
    fn fixed_licon_rows_sit_in_a_full_band() {
        for kind in [Strap::Full, Strap::Single] {
            for y in strap_rows(kind).unwrap() {
                assert!(y - LICON / 2 - DIFF_LICON_ENC2 >= PDIFF_TOP - PDIFF_MAX);
                assert!(y + LICON / 2 + DIFF_LICON_ENC2 <= PDIFF_TOP);
                let (bottom, top) = strap_span(1, kind);
                assert!(y - LICON / 2 - LI_LICON_ENC2 >= bottom && y + LICON / 2 + LI_LICON_ENC2 <= top);
            }
        }
        let rows = strap_rows(Strap::Full).unwrap();
        assert!(rows[1] - rows[0] >= LICON + LICON_SPACE);
    }

    #[test]
    fn gate_columns_on_the_fixed_pitch() {
        // 0.26 + 3 x 0.43 + 0.26 = 1.81 um fits 4 sites (1.84), a fourth column does not
        assert_eq!(columns_for(4), 3);
        assert_eq!(columns_for(5), 4);
        assert_eq!(columns_for(2), 0);
        assert_eq!(sites_for(3), 4);
        assert_eq!(sites_for(4), 5);
        assert_eq!(line_x(4, 0), 275);
        assert_eq!(line_x(4, 1), 490);
        for sites in 3..12 {
            let lines = 2 * columns_for(sites) + 1;
            assert!(line_x(sites, 0) >= FIRST_CONTACT);
            for v in 0..lines {
                assert_eq!(line_x(sites, v) % 5, 0);
                // the mirrored layout lies on the same grid
                assert_eq!(sites * SITE_W - line_x(sites, v), line_x(sites, lines - 1 - v));
            }
        }
    }

    #[test]
    fn neighbouring_levels_keep_li_and_met1_spacing() {
        for l in 1..LEVELS.len() {
            assert!(LEVELS[l] - LEVELS[l - 1] >= LI_W + LI_SPACE);
            assert!(LEVELS[l] - LEVELS[l - 1] >= M1_W + M1_SPACE);
        }
        // two li1 points on neighbouring lines of one net meet li.6
        assert!(LI_W * (GATE_TO_GATE / 2 + LI_W) >= LI_AREA_NM2);
    }
}
