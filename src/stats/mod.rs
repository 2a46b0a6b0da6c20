pub mod mvn;
