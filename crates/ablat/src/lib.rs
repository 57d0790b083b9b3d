//! ablat: generators and views of pulsed and single-phase flip-flops for the
//! SKY130 high-speed row.

pub mod build;
pub mod cdl;
pub mod cells;
pub mod char;
pub mod draw;
pub mod rows;
pub mod template;
pub mod wire;
