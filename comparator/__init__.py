"""The comparator block: device table, sizing, benches, schematic and layout scripts."""
