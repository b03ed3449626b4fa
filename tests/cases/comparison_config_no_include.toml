include = "comparison_absent.toml"
