# A block that defines only part of what Tapcal calls

proc spec_settings {} {
    return {}
}

proc size_settings {} {
    return {}
}

proc size {spec} {
    return {}
}
