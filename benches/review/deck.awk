# body of a recorded run's deck: the bench without its title and its circuit
# includes, with its harness inlined and the parameters in params set last

function local_path(text) {
    gsub(/\$ROOT\//, "", text)
    return text
}

FNR == 1 { next }

/^\.include "\$ROOT\/benches\// {
    file = $2
    gsub(/"/, "", file)
    file = local_path(file)
    while ((status = (getline line < file)) > 0)
        print local_path(line)
    if (status < 0) {
        print FILENAME ": cannot read " file > "/dev/stderr"
        failed = 1
        exit 1
    }
    close(file)
    next
}

/^\.include/ { next }

# a later .param overrides an earlier one in ngspice
/^\.end$/ {
    if (params != "")
        print ".param " params
    ended = 1
}

{ print local_path($0) }

END {
    if (!failed && !ended) {
        print FILENAME ": no .end" > "/dev/stderr"
        exit 1
    }
}
