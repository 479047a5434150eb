# A route file that is not TOML, for the extraction tests
[[route]
name = "link"
