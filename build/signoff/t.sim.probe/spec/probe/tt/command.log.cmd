cd /work/main && bash -e -o pipefail -c 'bash /tmp/xs/probe.sh'
