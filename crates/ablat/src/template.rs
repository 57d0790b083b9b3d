//! The row template, tech/template.toml: the platform's site, rails, tracks,
//! wells and implants that every generator draws against.

use std::path::Path;

use serde::Deserialize;

/// Kit minimum widths that a rail must meet, in nm.
const LI1_MIN_WIDTH: i64 = 170;
const MET1_MIN_WIDTH: i64 = 140;
/// Magic's grid, on which every value of the template must lie.
const GRID: i64 = 5;

#[derive(Debug, Clone, PartialEq, Eq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Template {
    pub site: Site,
    pub tracks: Tracks,
    pub rails: Rails,
    pub pins: Pins,
    pub wells: Wells,
    pub outline: Outline,
}

#[derive(Debug, Clone, PartialEq, Eq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Site {
    pub name: String,
    pub width: i64,
    pub height: i64,
}

#[derive(Debug, Clone, PartialEq, Eq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Tracks {
    pub met1_pitch: i64,
    pub met1_offset: i64,
    pub li1_pitch: i64,
    pub li1_offset: i64,
}

#[derive(Debug, Clone, PartialEq, Eq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Rails {
    pub met1_vgnd: [i64; 2],
    pub met1_vpwr: [i64; 2],
    pub li1_vgnd: [i64; 2],
    pub li1_vpwr: [i64; 2],
}

#[derive(Debug, Clone, PartialEq, Eq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Pins {
    pub layer: String,
    pub grid: i64,
}

#[derive(Debug, Clone, PartialEq, Eq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Wells {
    pub nwell: [i64; 2],
    pub nwell_side_overhang: i64,
    pub nsdm: [i64; 2],
    pub psdm: [i64; 2],
}

#[derive(Debug, Clone, PartialEq, Eq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Outline {
    pub areaid_standardc: [i16; 2],
    pub prboundary: [i16; 2],
}

impl Template {
    pub fn load(path: &Path) -> Result<Template, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("{}: cannot read: {error}", path.display()))?;
        Template::parse(&text).map_err(|error| format!("{}: {error}", path.display()))
    }

    /// Parses and checks the template; every error is one line.
    pub fn parse(text: &str) -> Result<Template, String> {
        let template: Template = toml::from_str(text).map_err(|error| {
            let line = error.span().map(|span| text[..span.start].lines().count().max(1));
            let message = error.message().replace('\n', " ");
            match line {
                Some(line) => format!("line {line}: {message}"),
                None => message,
            }
        })?;
        template.check()?;
        Ok(template)
    }

    fn check(&self) -> Result<(), String> {
        let height = self.site.height;
        let width = self.site.width;
        if !(1000..=10000).contains(&height) {
            return Err(format!("site.height {height} nm is outside 1000 to 10000"));
        }
        if !(100..=2000).contains(&width) {
            return Err(format!("site.width {width} nm is outside 100 to 2000"));
        }

        for (name, [low, high], centre, minimum) in [
            ("rails.met1_vgnd", self.rails.met1_vgnd, 0, MET1_MIN_WIDTH),
            ("rails.met1_vpwr", self.rails.met1_vpwr, height, MET1_MIN_WIDTH),
            ("rails.li1_vgnd", self.rails.li1_vgnd, 0, LI1_MIN_WIDTH),
            ("rails.li1_vpwr", self.rails.li1_vpwr, height, LI1_MIN_WIDTH),
        ] {
            if high - low < minimum {
                return Err(format!("{name} is {} nm wide, under the kit's minimum of {minimum} nm", high - low));
            }
            if low + high != 2 * centre {
                return Err(format!("{name} [{low}, {high}] is not centred on y = {centre} nm"));
            }
        }

        let [well_low, well_high] = self.wells.nwell;
        if !(0 < well_low && well_low < height && well_high > height) {
            return Err(format!("wells.nwell [{well_low}, {well_high}] must start inside the cell and end above it"));
        }
        if self.wells.nsdm[1] != well_low || self.wells.psdm[0] != well_low {
            return Err(format!("wells.nsdm must end and wells.psdm start at the nwell edge, y = {well_low} nm"));
        }
        if self.wells.nsdm[0] >= 0 || self.wells.psdm[1] <= height {
            return Err("wells.nsdm must start below the cell and wells.psdm end above it".to_string());
        }
        if self.wells.nwell_side_overhang < 0 {
            return Err("wells.nwell_side_overhang must not be negative".to_string());
        }

        for (name, pitch, offset) in [
            ("tracks.met1", self.tracks.met1_pitch, self.tracks.met1_offset),
            ("tracks.li1", self.tracks.li1_pitch, self.tracks.li1_offset),
        ] {
            if pitch <= 0 || offset < 0 || offset >= pitch {
                return Err(format!("{name} offset {offset} nm must lie within a pitch of {pitch} nm"));
            }
        }

        if self.pins.layer != "li1" && self.pins.layer != "met1" {
            return Err(format!("pins.layer {:?} must be li1 or met1", self.pins.layer));
        }
        if self.pins.grid <= 0 || self.pins.grid % GRID != 0 {
            return Err(format!("pins.grid {} nm must be a multiple of {GRID} nm", self.pins.grid));
        }

        let values = [
            width,
            height,
            self.tracks.met1_pitch,
            self.tracks.met1_offset,
            self.tracks.li1_pitch,
            self.tracks.li1_offset,
            self.wells.nwell_side_overhang,
        ]
        .into_iter()
        .chain(self.rails.met1_vgnd)
        .chain(self.rails.met1_vpwr)
        .chain(self.rails.li1_vgnd)
        .chain(self.rails.li1_vpwr)
        .chain(self.wells.nwell)
        .chain(self.wells.nsdm)
        .chain(self.wells.psdm);
        for value in values {
            if value % GRID != 0 {
                return Err(format!("{value} nm is off the {GRID} nm grid"));
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const COMMITTED: &str = include_str!("../../../tech/template.toml");

    fn with(from: &str, to: &str) -> String {
        assert!(COMMITTED.contains(from), "template has no {from:?}");
        COMMITTED.replacen(from, to, 1)
    }

    fn one_line_error(text: &str) -> String {
        let error = Template::parse(text).expect_err("template must be refused");
        assert!(!error.contains('\n'), "error spans lines: {error}");
        error
    }

    #[test]
    fn committed_template_parses() {
        let template = Template::parse(COMMITTED).unwrap();
        assert_eq!(template.site.height, 3330);
    }

    #[test]
    fn missing_file_is_one_line() {
        let error = Template::load(Path::new("no/such/template.toml")).unwrap_err();
        assert!(error.contains("cannot read") && !error.contains('\n'));
    }

    #[test]
    fn garbled_template_is_one_line() {
        let error = one_line_error("[site\nname = ");
        assert!(error.starts_with("line 1"), "{error}");
    }

    #[test]
    fn missing_key_is_one_line() {
        one_line_error(&with("height = 3330\n", ""));
    }

    #[test]
    fn unknown_key_is_refused() {
        one_line_error(&with("[site]\n", "[site]\ncolour = 1\n"));
    }

    #[test]
    fn li1_rail_just_under_minimum_width_is_refused() {
        let error = one_line_error(&with("li1_vgnd = [-85, 85]", "li1_vgnd = [-80, 85]"));
        assert!(error.contains("rails.li1_vgnd"), "{error}");
    }

    #[test]
    fn li1_rail_at_minimum_width_passes() {
        Template::parse(&with("li1_vgnd = [-85, 85]", "li1_vgnd = [-85, 85]")).unwrap();
    }

    #[test]
    fn met1_rail_just_under_minimum_width_is_refused() {
        one_line_error(&with("met1_vgnd = [-245, 245]", "met1_vgnd = [-65, 70]"));
    }

    #[test]
    fn off_centre_rail_is_refused() {
        one_line_error(&with("met1_vpwr = [3085, 3575]", "met1_vpwr = [3085, 3580]"));
    }

    #[test]
    fn height_just_over_range_is_refused() {
        one_line_error(&with("height = 3330", "height = 10005"));
    }

    #[test]
    fn off_grid_value_is_refused() {
        one_line_error(&with("li1_offset = 240", "li1_offset = 241"));
    }

    #[test]
    fn implant_edge_off_the_well_edge_is_refused() {
        one_line_error(&with("nsdm = [-190, 1660]", "nsdm = [-190, 1665]"));
    }
}
