command = "signoff run signoff/chargepump.toml --release"
commit = "0123456789abcdef0123456789abcdef01234567"
changed_files = 0
